ARRAY ?= 4
JOBS ?= $(shell nproc)

CELLS := zx_xpt_1 zx_tap_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
CONFIG := signoff/zexbar.toml

export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/zexbar_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)
LEFS := $(CELLS:%=build/lef/%.lef)

.PHONY: all layout extract lib verilog lef views unit test clean
.DELETE_ON_ERROR:

all: layout extract lib verilog lef

# LAYOUT
layout: $(GDS)

build/gds/%.gds: layout/%.tcl template/slice.tcl $(wildcard layout/lib/*.tcl)
	@mkdir -p build/mag build/gds build/log
	@rm -f $@
	$(MAGIC) $< </dev/null >build/log/layout_$*.log 2>&1 || (tail -20 build/log/layout_$*.log; false)
	@test -s $@ || (tail -20 build/log/layout_$*.log; false)

# EXTRACTION
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)

# LIBERTY
lib: $(LIBS)

build/lib/zexbar_%.lib: $(EXTRACTED) $(LEFS) spec/zexbar.limits.toml $(wildcard char/*.tcl sim/*.tcl)
	@mkdir -p build/lib
	tclsh char/characterise.tcl -corner $* -jobs $(JOBS) -out $@ $(CELLS)

# VERILOG
verilog: $(MODELS)

$(MODELS) &: build/lib/zexbar_typ_1p20V_25C.lib char/models.tcl
	@mkdir -p build/verilog
	tclsh char/models.tcl -lib $< -out build/verilog $(CELLS)

# LEF
lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p build/lef build/log
	@rm -f $@
	CELL=$* $(MAGIC) layout/lef.tcl </dev/null >build/log/lef_$*.log 2>&1 || (tail -20 build/log/lef_$*.log; false)
	@test -s $@ || (tail -20 build/log/lef_$*.log; false)

# COMMITTED VIEWS
views: all
	@mkdir -p lef lib verilog
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# TESTS
unit:
	tclsh tests/run.tcl

test: unit all
	signoff run $(CONFIG)

clean:
	rm -rf build
