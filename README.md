# zexbar

zexbar builds a crosspoint switch macro for the IHP SG13G2 open PDK. A Tcl generator reads the kit's Magic technology file, a hand-written CDL schematic for every leaf cell and a slice template, draws the leaf cells, and will tile them into an N x N switch for detector and optical-link lanes. The configuration registers are hardened against single-event upsets. The circuits follow the crosspoint switch of "Electronic Switching Techniques for Fiber Optic Networks" (Berkeley, 1988), re-sized for 1.2 V sg13_lv devices.

Every view is rebuilt by make: Magic layouts and GDS, LEF, Liberty from our own ngspice runs, and Verilog models whose specify delays come from the typical Liberty. LEF, Liberty and Verilog are committed under lef/, lib/ and verilog/, and the sign-off run holds them equal to the rebuilt ones.

## Status

The slice template, the crosspoint cell zx_xpt_1, the sense amplifier zx_tia_1, the tap cell zx_tap_1 and the hardened flip-flop zx_sedfr_dice_1 are built, with the amp_dc threshold bench and the strike bench. The flip-flop has its layout, node file, Liberty at both corners from the sequential characterisation, a Verilog model with its timing checks, and the single-net strikes of row upset_single with the cut-interlock fault. Every signal pin of the four cells has a Via1 site on the block's grid, which a project check reads from the LEFs, and a routed test in OpenROAD wires each row cell's pins among kit cells. Every other cell, study and fault of the plan is listed in signoff/pending, a row each with its reason, and so is every figure that is not met yet.

| cell | function | size |
|---|---|---|
| zx_xpt_1 | crosspoint tri-state inverter, Z = !A when EN = 1 and EN_B = 0, else high impedance | 5 sites, 2.40 x 3.78 um |
| zx_tia_1 | swing-limited sense amplifier with standby, Y = A & EN | 12 sites, 5.76 x 3.78 um |
| zx_tap_1 | slice tap and end cell with closed tie rings | 3 sites, 1.44 x 3.78 um |
| zx_sedfr_dice_1 | scan flip-flop with enable and two reset pins, stored in two DICE latches | 113 sites, 54.24 x 3.78 um |

The notes in doc/ give the crosspoint's sizing and layout, the flip-flop's circuit, layout and reset check, the sense amplifier's threshold and feedback gate studies, the characteriser with its constraint search and its cross-checks, the strike bench, and the design review with the test or run that covers each finding.

## Use

    make          # layouts, extraction, LEF, Liberty and Verilog of the cells that exist
    make test     # unit tests, every view, the cross-checks of the typical library and of one strike, then the sign-off run
    make views    # copies the rebuilt LEF, Liberty and Verilog into the committed folders

`make test` is what CI runs, through `.ci/run`, which first installs any missing Debian package and checks every tool.

## Sign-off

The project is judged by `signoff run signoff/zexbar.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and no release is made while that list holds a row. The specification, spec/zexbar.limits.toml, is locked, and `signoff lock` holds it equal to the locked copy.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: drawn, model and specification checks |
| Magic | layouts, GDS and LEF, with the kit's technology file |
| Netgen, KLayout | called by signoff for LVS and the kit's DRC deck |
| ngspice | characterisation with the kit's PSP models |
| Yosys, Icarus Verilog | Liberty and Verilog checks |
| OpenROAD | the routed pin-access test of the row cells among kit cells |
| tclsh with tcllib | the generator, the characteriser and the unit tests |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (PDK=ihp-sg13g2).
