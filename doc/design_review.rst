Design review
=============

The plan was reviewed once before any design work, a second set of cases was raised later by reading the plan and the specification, and the fixes for that set were reviewed once more. Every finding names the test or run that covers it in the project. Where the part is not built yet the row says so, and the same part has a row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - An enabled row with no crosspoint on leaves its line, sense output and NOR2 input at the logic threshold, so OUT is undefined and the row draws 58 to 139 uA.
     - serious
     - The state is illegal. The Verilog model gives X, the controller derives output enable from the row's crosspoint bits and rejects two on in one row, and a disabled row is the idle state.
     - not built yet (crosstalk bench rows idle_noise and idle_level, controller test)
   * - R2
     - A strike on a net shared by two same-value nodes (one reset inverter, one multiplexer output before an edge) flips a DICE cell at 20 to 30 fC.
     - serious
     - Two multiplexer copies and two reset drivers, hold through the multiplexer, and strikes on every internal net in each clock phase and across an edge.
     - The strike bench (benches/strike, doc/strike.rst) strikes every net of the node file, Q and Q_N with the clock stopped low and high, and the write path, Q and Q_N at three times across a rising edge, at 100 fC and both corners. Row upset_single reads 0 flips of 352 strikes at each corner in ``signoff run signoff/zexbar.toml --only spec``.
   * - R3
     - A floating cut gate makes the cut-interlock fault pass or fail with the bench's initial state.
     - serious
     - The fault ties the cut gate to the rail that turns the device off, and a flip is defined at 2 ns after the strike.
     - tests/faults/cut_interlock.patch straps the gate of MPS0 to VDD. The faults check entries cut_interlock_lvs and cut_interlock_upset fail lvs and spec:upset_single at both corners in ``signoff run signoff/zexbar.toml --only faults`` (doc/strike.rst).
   * - R4
     - zx_xpt_1 drives Z when EN = EN_B, where the model says high impedance, so the clean cell failed the logic check.
     - serious
     - ``legal = "EN ^ EN_B"`` in the cell's sign-off entry, and the characteriser switches EN and EN_B together.
     - logic check of zx_xpt_1 at both corners, and the invert-switch-enable fault (tests/faults/invert_switch_enable.patch), which must fail logic
   * - R5
     - At the slow process, 1.08 V and -40 C the feedback gate of the sense amplifier loses an order of magnitude of conductance and the lane misses its bit.
     - serious
     - Rows lane_delay_cold and lane_eye_cold at -40 C on the slow corner, and the feedback gate sized there.
     - study/feedback_gate.tcl measures the drawn gate at 119.5 uS at tt, 53.7 uS at ss 125 C and 4.7 uS at ss -40 C, with the sense inverter's g_m and the damping at each (doc/zx_tia_1.rst). The lane rows are not built yet (lane bench).
   * - R6
     - Yosys stops on two zx_xpt_1 driving one net in the spare lane.
     - serious
     - The controller is synthesised alone and the top is a structural netlist.
     - not built yet (block run, routed check)
   * - R7
     - The slice has eight routable Metal3 tracks but the plan needed nine nets on Metal3.
     - serious
     - SCAN_EN, RESET_B and LOOPBACK on Metal5, numbered tracks in the template, jumpers for Q and Q_N.
     - the template's unit test of the track map (tests/test_slice.tcl, which also refuses a ninth Metal3 net), and later the macro's DRC and LVS (not built yet)
   * - R8
     - The kit's power grid never reaches the macro's Metal4 straps.
     - minor
     - Metal5 supply stripes in every slice and a block PDN script with a macro grid.
     - not built yet (routed check on the block)
   * - R9
     - The sign-off step needed about twice its budget.
     - serious
     - Separate strike and qcrit benches, bisection in the holding phase only, configuration by ``.ic``, 20 ps steps and KLU on macro transients, runs two at a time.
     - the step times that ``make test`` prints in CI; the 1 ps comparison run of the lane bench is not built yet
   * - R10
     - Judging the macro's Liberty with signoff's arcs check would take hours.
     - serious
     - The macro's entry names the scan bench in place of logic and arcs, and its small timing Liberty is checked at one point by the lane bench.
     - not built yet (scan bench, lane bench)
   * - R11
     - A reference latch struck in its transparent phase never flips, so upset_beat could never pass.
     - serious
     - Strikes only in each latch's holding phase, and a reference node that never flips is an error of the bench.
     - not built yet (qcrit bench and its unit test)
   * - R12
     - The crosstalk rows assumed 50 pF of decoupling inside the macro.
     - serious
     - 1 nH and 0.5 ohm to a 1 nF chip node, 2 ohm of grid, and only the macro's own capacitance inside it.
     - not built yet (crosstalk bench)
   * - R13
     - With N = 0 the 4-row chain error is dominated by the input slew.
     - minor
     - The chain is driven by a minimum inverter and the report states N = 0.
     - not built yet (chain bench, row chain_4)
   * - R14
     - One sense amplifier cannot critically damp a 16-row line.
     - minor
     - A known limit of the 16 x 16 release.
     - none yet, the 16 x 16 issue must add one
   * - R15
     - The 16 x 16 lane energy is about 380 fJ/bit against the 250 fJ/bit row.
     - minor
     - A known limit of the 16 x 16 release.
     - none yet, the 16 x 16 issue must add one

Second review
-------------

These cases were raised by reading the plan. The parts they concern are built in steps, and each case keeps a row in signoff/pending until its test or run exists. The rule it sets is given here so that the part is built to it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - rule for the part
     - test or run
   * - C1
     - One strike on the driver of the single RESET_B net dips it low, and both reset drivers of every hardened cell then clear the whole map at once.
     - The two reset (set) drivers of a hardened cell take separate pins, fed by separately buffered nets through macro and block, and the strike bench strikes each such net with its real driver and load.
     - zx_sedfr_dice_1 carries the cell's part: RESET_B1 and RESET_B2 each gate a pair of pull-ups on one write node of each latch (cells/zx_sedfr_dice_1.cdl, matched by LVS). doc/zx_sedfr_dice_1_reset.sp shows on the extracted cell at the slow corner that a 200 ps pulse on one pin keeps both stored values and that both pins clear the cell. The strike bench strikes each reset net at the output of its sg13g2_buf_1, loaded by 20 reset pins and 50 fF of wire, with the other net high, in both holding phases and at three edge times: the net dips to 0.46 V at tt and 0.23 V at ss, and no strike flips the cell (row upset_single, doc/strike.rst). The block's buffering is not built yet.
   * - C2
     - With both multiplexer copies fed back from the single Q net, a strike on Q or on the slave node behind it just before an edge writes the wrong value into both master write nodes.
     - Each multiplexer copy is fed back from a different same-value slave node through its own buffer, and Q, Q_N and every storage node are struck across the rising edge too.
     - zx_sedfr_dice_1 carries the circuit part: copy 1 holds from s0 and copy 2 from s2, each through an inverter of its own, and Q and Q_N have inverters of their own, with no path from Q back into the cell (cells/zx_sedfr_dice_1.cdl, matched by LVS, and the logic check of its Verilog model). The strike bench strikes Q, Q_N, the storage nodes and every other write-path net at three times from twice the setup time before a rising edge to the hold time after it, with the clock running and the cell holding, and none flips it at either corner (row upset_single, doc/strike.rst).
   * - C3
     - The two reset drivers (and the two multiplexer copies at an edge) together clear the cell, but the pair strikes and the spacing probe look only at storage node pairs.
     - Pair strikes are drawn from every internal net, with multiplexer outputs struck across an edge, and the probe measures every pair that flips the cell.
     - not built yet
   * - C4
     - Read-back shifts the live map through every position again after the guard time of N (N + 1) clocks, and a constant SCAN_IN leaves every output disabled.
     - The controller replays the same map into SCAN_IN during read-back, the guard time is 2 N (N + 1) scan clocks, and a test runs controller and macro together and checks the final map.
     - not built yet

Review of the C1 to C4 fixes
----------------------------

The fixes were reviewed once more on a sketch of the hardened flip-flop, and four more cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - rule for the part
     - test or run
   * - D1
     - The widened strike and pair benches overran the sign-off budget.
     - Pairs from a cone analysis, edge strikes on the write path, Q and Q_N at three times, bisection only after a 400 fC strike flips a node, one ngspice process per cell and corner, and a budget rebuilt from run counts.
     - The strike bench prints its run count and time, and doc/strike.rst compares them with the budget: 358 runs a corner in 85 s at tt and 73 s at ss. The cone analysis, pair strikes and qcrit bench are not built yet.
   * - D2
     - The block's two reset buffers, placed side by side, form the pair that clears every register.
     - The two drivers sit at fixed sites in different rows, 3.0 um apart drain to drain, kept from the resizer, and the probe measures them in the routed block.
     - not built yet (routed block and spacing probe)
   * - D3
     - Two hold inverters struck together flip the cell only shortly before an edge.
     - The write path is the fan-in of a master write node within one phase, and edge strikes are placed from twice the setup time before the edge to the hold time after it.
     - The strike bench reads the window from the cell's Liberty and strikes the 26 write-path nets of the node file in it (doc/strike.rst). The pair strikes that the case itself needs are not built yet.
   * - D4
     - One reset net struck before an edge could reach both master write nodes.
     - Copy k holds from the slave node that reset driver k forces, and the reset nets are struck at the edge times too.
     - zx_sedfr_dice_1 takes copy 1's hold from s0 and copy 2's from s2 (cells/zx_sedfr_dice_1.cdl). The strike bench strikes each reset net at its driver at the three edge times, and none flips the cell (row upset_single, doc/strike.rst).

Review of pin access
--------------------

A block routed through OpenROAD with the kit's cells and our LEFs showed that a clean pin-access run does not prove that the pins can be reached on the block's grid, and that a power stack can merge with a cell's own Metal2 where neither the router nor DRC looks. Four cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - rule for the part
     - test or run
   * - G1
     - OpenROAD's pin access passed pins of zx_tia_1 and zx_sedfr_dice_1 at off-grid points, and two of them kept Metal2 spacing faults through every router iteration. The merged power pad was reported by neither the router nor DRC.
     - Every signal pin offers a Via1 site on a Metal1 track k = 2 to 7 and the 0.48 um grid, with its Metal2 landing clear of the cell's Metal2 and of the rail band, and a project check reads each leaf's LEF for it. OpenROAD stays as a routed test with no violation on the plan's tracks.
     - ``make access`` runs checks/lef_access.tcl on the seven kit cells of the plan and on every leaf LEF (tests/test_lef_access.tcl). ``make routed`` runs routed/run.tcl, which routes copies of the row cells among kit cells and fails on any violation, open pin or power pad near a cell's Metal2 (tests/test_routed.tcl).
   * - G2
     - A Via1 on track k = 1, or a landing run from k = 2 toward the rail, comes within 0.21 um of the power stack's Metal2 pad wherever a stripe crosses the pin.
     - Only sites on tracks 2 to 7 whose whole landing lies between 0.355 and 3.425 um count, and the routed test puts every pin under a VSS and under a VDD stripe.
     - The LEF access check, with cases 0.005 um into the band and at its edge. The routed test places each row cell so that every pin rectangle lies under a VDD pad in one copy and a VSS pad in another.
   * - G3
     - The band takes Metal2 room that the hardened cell had not budgeted: three long wires of zx_sedfr_dice_1 lay in it, and seven nets passed SI.
     - The band is 0.355 um, which leaves room for eight Metal2 tracks. A cell keeps at most 8 wires across any x and at most 5 beside a pin that needs its landing, and its area is checked again after the redraw.
     - The row compiler (layout/lib/row.tcl) draws on eight tracks between the bands, and refuses Metal2 in the band, a landing that meets Metal2 and a site off the grid (tests/test_row.tcl). zx_sedfr_dice_1 is redrawn on it: its Metal2 takes at most 8 tracks at any x and 4 beside a pin site (the log of ``make layout``), and its area, 205.03 um2 against the goal of 206.84 um2, is the figure zx_sedfr_dice_1.area_um2 of the sign-off run.
   * - G4
     - The slice's Metal5 power stripes cannot take the block's via to TopMetal1 next to SCAN_EN on track 2.
     - The Metal5 stripes run over the shared rails, 0.50 um each side of the rail's centre, merged across mirrored slices, with tracks 1 and 8 inside them.
     - not built yet (the macro and the routed block with the macro)

Characterisation
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - failing case
     - rule for the part
     - test or run
   * - H1
     - The Liberty gave SE the capacitance of a state with EN high, 1.44 times under its heaviest quiet state.
     - A pin's capacitance is the greatest over every legal quiet state.
     - ``make crosscheck`` compares SE and CLK in named states (doc/characterisation.rst).
   * - H2
     - doc/zx_tia_1.rst called A's stimulus, VDD/2 +- 0.15 V, the swing a crosspoint gives the line.
     - A stimulus is not named as a line's levels.
     - None: documents only; the lane bench, not built yet, is to time a lane.
