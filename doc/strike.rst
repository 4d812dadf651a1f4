Strike bench
============

The strike bench shows that a hardened flip-flop keeps its value when any one of its nets takes a charge of 100 fC. It runs under signoff as the command bench ``strike`` (``tclsh benches/strike/run.tcl zx_sedfr_dice_1``) on signoff's own extracted netlist, once at each corner, and prints ``hard_flips``, which row upset_single holds at 0. zx_sedfr_dice_1 is the only hardened cell so far, and each new one is added to the command and to benches/strike/cells.tcl.

Strikes
-------

A strike is a double-exponential current with time constants of 5 ps and 50 ps. Its charge is the amplitude times the difference of the two, so 100 fC takes 2.222 mA, which peaks at 1.549 mA 12.8 ps after the strike begins. The current is drawn from the net to ground where the net sits at 1 and pushed into it where the net sits at 0. The rails are ideal sources, so a source to ground stands for one to either rail. A net whose level before the strike lies between 10 % and 90 % of VDD is struck both ways.

The cell holds with SE and EN low, and D and SI are driven to the complement of the stored value, so that any wrong selection would write it. Q and Q_N are unloaded. The state is set by ``.ic`` on the eight storage nodes, and the first strike comes 0.2 ns later.

.. list-table::
   :header-rows: 1
   :widths: 14 40 26 20

   * - case
     - nets
     - clock
     - runs a corner
   * - hold
     - all 34 nets of cells/zx_sedfr_dice_1.nodes, Q and Q_N, both stored values
     - stopped low, stopped high
     - 152
   * - edge
     - the 26 write-path nets of the node file (path=yes), Q and Q_N, both stored values
     - rising edge, three strike times
     - 180
   * - reset
     - RESET_B1 and RESET_B2, each while the other stays high, both stored values
     - stopped low, stopped high, three strike times
     - 20
   * - reference
     - none, both stored values
     - low, high, edge
     - 6

The edge runs use a clock of 80 ps (20 % to 80 %). The three strike times run from twice the largest setup time of the cell's Liberty before the edge to its largest hold time after it, with one time midway. Every hold time of zx_sedfr_dice_1 is negative, so the window closes before the edge:

.. list-table::
   :header-rows: 1

   * - corner
     - largest setup
     - largest hold
     - strike times from the edge
   * - typ_1p20V_25C
     - 692 ps
     - -378 ps
     - -1384, -881 and -378 ps
   * - slow_1p08V_125C
     - 1132 ps
     - -558 ps
     - -2264, -1411 and -558 ps

A flip is any storage node on the wrong side of VDD/2, or Q or Q_N changed, 2 ns after the strike. In an edge run the cell is also judged 2 ns after the edge, when that comes later. A node exactly at VDD/2 counts as wrong. The bench also measures how long each output spends on the wrong side of VDD/2 after every strike. A reference run without a strike is judged the same way, and a flip there counts against the cell. A net of the node file that the extracted netlist lacks cannot be struck, so it counts as a flip as well and is listed in the table.

Reset nets
----------

In the block each reset net is driven by its own sg13g2_buf_1, and the bench strikes the buffer's output. The input of the buffer is held at VDD, and its output carries the cell's own reset pin, 19 more pins at the cell's Liberty capacitance and 50 fF of wire. A wire with less capacitance dips further, so the wire figure is the low end of what a routed net over a few hundred microns gives. The block must use the same buffer, or one that sources more current, on both reset nets. The two pins differ slightly in capacitance, and the table gives RESET_B1's figure first.

.. list-table::
   :header-rows: 1

   * - corner
     - reset pin
     - load
     - lowest level of the struck net
     - time Q or Q_N is wrong
   * - typ_1p20V_25C
     - 2.505 fF and 2.489 fF
     - 97.6 fF and 97.3 fF
     - 0.456 to 0.569 V
     - 0 ps
   * - slow_1p08V_125C
     - 2.394 fF and 2.378 fF
     - 95.5 fF and 95.2 fF
     - 0.229 to 0.299 V
     - 0 ps

Results
-------

The figures below are from ``signoff run signoff/zexbar.toml`` on signoff's extracted netlist. Each corner's table of every strike is written to build/signoff/zexbar/spec/strike/CORNER/strike_table.txt.

.. list-table::
   :header-rows: 1

   * - corner
     - strikes
     - flips
     - longest time Q wrong
     - longest time Q_N wrong
   * - typ_1p20V_25C
     - 352
     - 0
     - 673 ps
     - 374 ps
   * - slow_1p08V_125C
     - 352
     - 0
     - 1018 ps
     - 506 ps

No strike flips the cell at either corner, in a holding phase, across the edge, or on a reset net. The outputs are still single points. The longest time on the wrong side of VDD/2 comes from a strike on s2, which drives Q through one inverter. A strike on s1 moves Q_N the same way. Guarded outputs, fed by two same-value nodes, are the change that removes this.

A node that has drain diffusion of one type only, such as the inner node of a pMOS stack (nor1, nor2) struck down, has no forward-biased junction to clamp it, so the bench drives it many volts past the rail. The rule that sets the sense from the level is harsher than a real particle, which would pull such a node toward the well, and the cell survives it.

Cut-interlock fault
-------------------

tests/faults/cut_interlock.patch takes the gate of MPS0, the pull-up of s0 gated by s3, off s3 in the layout script and straps it to VDD, which turns the device off. LVS then fails, and the signoff faults check lists two entries, one that must fail lvs and one that must fail spec:upset_single. signoff's ``extract`` writes no netlist for a layout that fails LVS, so both entries build the layout alone and the checks extract it themselves.

While the slave holds 0 with the clock low, nothing pulls s0 back up. ``signoff run signoff/zexbar.toml --only faults`` caught both entries, and the strike tables of its faulted copy hold the flips below.

.. list-table::
   :header-rows: 1

   * - corner
     - flips
     - of which from strikes
     - struck nets that flip the cell
   * - typ_1p20V_25C
     - 10
     - 2
     - s0 struck down and s1 struck up, holding 0 with the clock low
   * - slow_1p08V_125C
     - 11
     - 3
     - the same two, and s0 struck down 2264 ps before an edge

The other eight flips of each corner are the inner nodes of the write stacks (mw1_p to sw2_n). They have no contact, so no label, and the extraction names them by its match against the schematic, which a layout that fails LVS loses. The bench counts them as unstruck.

Cross-check
-----------

``make crosscheck`` runs benches/strike/check.tcl, which repeats one strike of the bench at the typical corner against the hand-written deck doc/strike_check.sp. The deck draws 100 fC from s2 while the cell holds 0 with the clock low, at a 1 ps step, and reads the results with ngspice's own ``meas``. It also drives the same pulse into 1 pF, where 100 fC must leave 100 mV. The check fails if the charge differs from 100 fC by more than 1 %, the struck node's lowest level by more than 30 mV, Q's time on the wrong side by more than 10 %, or the two disagree on the flip.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - hand deck
   * - charge
     - 100.00 fC (amplitude times 45 ps)
     - 100.01 fC (1 pF from 1.2 V to 1.09999 V)
   * - lowest level of s2
     - -0.935 V
     - -0.923 V
   * - time Q wrong
     - 673 ps
     - 667 ps
   * - verdict
     - held
     - held

A factor of 2 in the charge moves the 1 pF figure by at least 50 mV, and a strike of the wrong sense leaves s2 above VDD, so either fails the check. The figures are from one run of the check on the extracted netlist of ``make extract``.

Solver
------

The bench uses KLU and Gear integration with ngspice's own step control and a 50 ps ceiling on the step. On 27 strikes at the typical corner this moved the struck node's lowest level by at most 4 mV and an output's time on the wrong side by at most 4 ps against a 10 ps ceiling with trtol=0.15, and took a third of the time.

Run count and time
------------------

One ngspice process runs every strike of a cell at a corner, and reads the netlist again only when the stored value changes. The reference runs come first, in a process of their own, because they give each net's level and so the sense of each strike. Processes of different cells go two at a time, and signoff runs the two corners side by side.

.. list-table::
   :header-rows: 1

   * - corner
     - runs
     - time
   * - typ_1p20V_25C
     - 358
     - 85 s
   * - slow_1p08V_125C
     - 358
     - 73 s

The plan budgets about 1,000 runs at 0.9 s a run, 7.5 minutes on 2 cores, for two hardened cells at two corners. One cell already takes 716 runs, because its write path has 26 nets against the 15 of the budget and 20 strikes go both ways. A run takes about 0.2 s, so the two corners took under 1.5 minutes side by side, and a second cell of the same size would keep the bench near 3 minutes.
