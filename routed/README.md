# Routed pin-access test

The test places copies of the row cells among IHP kit cells in a small block, routes the block in OpenROAD under a power grid, and judges whether every pin was wired without a violation. It runs OpenROAD directly on our own script, not through the ORFS flow.

## Block

The block is built by `plan.tcl` from the LEFs and written to the run folder as a Verilog netlist and a placement list. `route.tcl` reads them in OpenROAD.

- Rows of CoreSite start at (2.88, 3.78) um from the die origin, and alternate rows are flipped (R0, MX). Every routing layer from Metal1 to Metal5 has tracks at 0.48 um in x and 0.42 um in y from the die origin, so a cell's left edge lies on a Metal2 track and the Metal1 tracks fall on the rails.
- The grid has Metal1 followpins of 0.44 um and TopMetal1 stripes of 2.2 um, VDD and VSS in turn every 3.84 um. pdngen puts a via stack from Metal1 to TopMetal1 at every crossing, and its Metal2 pad is 1.84 x 0.29 um, centred on the rail.
- Each row cell gets as many copies as it needs for every Metal1 rectangle of every signal pin to lie under a VDD pad in one copy and under a VSS pad in one copy. A pad counts when it sits on the copy's rail of that net and spans the rectangle in x. This is stricter than the stripe's own x span.
- Rows repeat as copy, kit, kit, copy, so copies stand in upright and flipped rows, and each copy's kit cells sit in the row beside it, near the rectangle that the copy puts under a stripe. zx_tap_1 ends every row.
- Each input is driven by an sg13g2_buf_1, each output loads an sg13g2_buf_1, and EN and EN_B of zx_xpt_1 come from a pair of sg13g2_inv_1.
- Routing uses Metal2 to Metal5: `global_route` with 50 congestion iterations, then `detailed_route` with 8 iterations, seed 1 and two threads.

## Result

`route.tcl` writes the router's violation report (`drc.rpt`), the routed DEF and a shapes file in database units: the copies' own Metal2 to Metal4, the stack pads, every signal pin's Metal1 and every net's wires and vias. The shapes file ends with the router's violation count, or with the router's error when it stopped, and then an end line. `check.tcl` judges the run from these files and the log.

| check | the run fails when |
|---|---|
| OpenROAD | it exits nonzero, its log has an error line, or the shapes file lacks its end line |
| violations | the report is missing or garbled, lists a violation, or disagrees with the router's count |
| connectivity | a terminal of a net is not joined to the rest of the net through pin, wire and via shapes |
| kit cells | a pin of a copy has no other terminal on its net |
| pad clearance | a stack pad lies within 0.21 um of a copy's own Metal2, Metal3 or Metal4 on its layer |
| stripe cover | a pin rectangle lies under no VDD pad or no VSS pad in any copy |

Every rectangle of one pin counts as joined, as the router takes them. The router does not report a stack pad that meets a cell's own Metal2, because both are fixed shapes to it, which is why the pad clearance is checked here.

The report also gives, for each copy and pin, every Via1 cut that the router put on the pin: on or off the 0.48 um grid, its centre in the cell's own coordinates, and whether the pin's Metal1 holds the whole cut. A cut partly off the pin stands on a Metal1 patch the router drew. Access off the grid is reported, not failed.

## Use

    make lef
    tclsh routed/run.tcl -run build/routed/rows
    tclsh routed/run.tcl -cells zx_xpt_1 -run build/routed/xpt

The run exits nonzero unless the verdict is PASS, and leaves `report.txt`, `openroad.log`, `drc.rpt`, `shapes.txt`, `routed.def`, `routed.v` and `design.tcl` in its folder. `-lef` points at another LEF folder, and `-iterations` sets the detailed router's iteration count. The checker's tests are in `tests/test_routed.tcl`.
