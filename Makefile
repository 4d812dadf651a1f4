ARRAY ?= 4
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

CELLS := zx_xpt_1 zx_tap_1 zx_tia_1 zx_sedfr_dice_1
CHAR_CELLS := zx_xpt_1 zx_tap_1 zx_tia_1 zx_sedfr_dice_1
UNTIMED := $(filter-out $(CHAR_CELLS),$(CELLS))
CORNERS := typ_1p20V_25C slow_1p08V_125C
CONFIG := signoff/zexbar.toml

override PDK := ihp-sg13g2
export PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/zexbar_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)
LEFS := $(CELLS:%=build/lef/%.lef)

.PHONY: all layout extract lib verilog lef access routed views unit crosscheck test clean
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

build/lib/zexbar_%.lib: $(EXTRACTED) $(LEFS) spec/zexbar.limits.toml $(CONFIG) $(filter-out char/crosscheck.tcl char/sequential_check.tcl char/check.tcl,$(wildcard char/*.tcl sim/*.tcl))
	@mkdir -p build/lib
	tclsh char/characterise.tcl -corner $* -jobs $(JOBS) -out $@ $(CHAR_CELLS)

# VERILOG
verilog: $(MODELS)

$(MODELS) &: build/lib/zexbar_typ_1p20V_25C.lib char/verilog_models.tcl char/liberty_reader.tcl
	@mkdir -p build/verilog
	tclsh char/verilog_models.tcl -lib $< -out build/verilog $(CELLS) $(foreach cell,$(UNTIMED),-untimed $(cell))

# CROSS-CHECK
# Second simulations of the typical library and of one strike, with ngspice's own meas
crosscheck: build/lib/zexbar_typ_1p20V_25C.lib build/extracted/zx_xpt_1.spice build/extracted/zx_sedfr_dice_1.spice
	tclsh char/crosscheck.tcl -lib build/lib/zexbar_typ_1p20V_25C.lib \
		-netlist build/extracted/zx_xpt_1.spice -deck doc/characterisation_check.sp -run build/check
	tclsh char/sequential_check.tcl -lib build/lib/zexbar_typ_1p20V_25C.lib \
		-netlist build/extracted/zx_sedfr_dice_1.spice -deck doc/sequential_check.sp -run build/seqcheck
	tclsh benches/strike/check.tcl -lib build/lib/zexbar_typ_1p20V_25C.lib \
		-netlist build/extracted/zx_sedfr_dice_1.spice -deck doc/strike_check.sp -run build/strikecheck

# LEF
lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl layout/lib/lef_pins.tcl
	@mkdir -p build/lef build/log
	@rm -f $@
	CELL=$* $(MAGIC) layout/lef.tcl </dev/null >build/log/lef_$*.log 2>&1 || (tail -20 build/log/lef_$*.log; false)
	@test -s $@ || (tail -20 build/log/lef_$*.log; false)

# PIN ACCESS
# The kit's own cells pass the same rule, so they run first as a check of
# the check on cells we did not draw
KIT_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_ACCESS := sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_mux2_1 sg13g2_einvn_2 sg13g2_dfrbp_1 sg13g2_sdfrbp_1

access: $(LEFS)
	tclsh checks/lef_access.tcl $(foreach cell,$(KIT_ACCESS),-macro $(cell)) $(KIT_LEF)
	tclsh checks/lef_access.tcl $(LEFS)

# ROUTED TEST
routed: $(LEFS)
	tclsh routed/run.tcl -run build/routed/rows

# COMMITTED VIEWS
views: all
	@mkdir -p lef lib verilog
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# TESTS
unit:
	tclsh tests/run.tcl

define timed
	@start=$$(date +%s) && $(MAKE) --no-print-directory $(1) && echo "time: $(1) $$(( $$(date +%s) - start )) s"
endef

test:
	$(call timed,unit)
	$(call timed,layout)
	$(call timed,extract)
	$(call timed,lef)
	$(call timed,access)
	$(call timed,routed)
	$(call timed,lib)
	$(call timed,crosscheck)
	$(call timed,verilog)
	@start=$$(date +%s) && signoff run $(CONFIG) && echo "time: signoff $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
