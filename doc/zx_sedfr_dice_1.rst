zx_sedfr_dice_1, the hardened flip-flop
=======================================

zx_sedfr_dice_1 holds one bit of the switch map. It is a scan flip-flop with an enable and an active-low asynchronous reset, and on the rising edge of CLK it takes next Q = SE ? SI : EN ? D : Q. Both latches are dual interlocked storage cells (DICE), and the stages that write into them are built twice, one copy for each write node. Apart from a shared pre-multiplexer, a strike on one internal net then reaches at most one node of each latch, which the latch restores. Q drives the EN pin of a crosspoint and Q_N its EN_B pin.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, the cell captures on the rising edge
   * - D
     - input
     - data, taken when EN is high and SE is low
   * - EN
     - input
     - load enable, the cell holds while EN and SE are low
   * - SE
     - input
     - scan enable, selects SI whatever EN is
   * - SI
     - input
     - scan data
   * - RESET_B1, RESET_B2
     - input
     - reset, active low, both low clear Q to 0 at once
   * - Q
     - output
     - stored bit
   * - Q_N
     - output
     - complement of the stored bit
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The cell is defined only while RESET_B1 and RESET_B2 are equal. The Verilog model gives X while they differ and keeps it after they agree again, until the cell is cleared or loaded.

Latches
-------

Each latch is a ring of four nodes, m0 to m3 in the master and s0 to s3 in the slave. Node i is pulled up by a pMOS gated by node i-1 and pulled down by an nMOS gated by node i+1, with the indices taken modulo 4. Nodes 0 and 2 carry one value and nodes 1 and 3 its complement. When one node is upset, its neighbours keep their value because each of them is also held by a node that was not hit, and the ring pulls the upset node back.

A DICE takes a new value only when two nodes of the same value are driven together, so each latch is written at a pair. The master is written at m0 and m2 while CLK is low, by a clocked inverter from each multiplexer copy (m0 = !mux1, m2 = !mux2). The slave is written at s0 and s2 while CLK is high, by two more clocked inverters (s0 = !m1, s2 = !m3). Each clocked inverter is a stack of two 0.74 um nMOS and two 1.12 um pMOS, with the clock devices next to the output.

Multiplexer and hold
--------------------

A pre-multiplexer of two transmission gates and the inverter of SE gives data = SE ? SI : D. It is shared by both copies and is selected only while SE or EN is high. Each copy k then has stages of its own:

- a NOR2 for the hold select, selk = !(SE | EN), and an inverter for loadk = !selk
- an inverter from its slave node, hold1 = !s0 or hold2 = !s2
- two transmission gates, muxk = selk ? holdk : data
- the clocked inverter into m0 or m2

With SE and EN low both copies select their hold inputs, and the master is rewritten from the slave in every low phase (m0 = s0, m2 = s2). The cell therefore holds through the multiplexer with a free-running clock, as design review R2 asks.

Reset
-----

The reset drivers are four pMOS pull-ups gated directly by the pins. RESET_B1 pulls up m0 and s0, and RESET_B2 pulls up m2 and s2. With both pins low, both write nodes of each latch are forced high, the rings pull the other nodes low and Q falls to 0 in either clock phase. With the clock high the slave write stacks help, because they copy the forced master into s0 and s2. With the clock low they are off, and the slave has to flip through its own keepers. When SE and EN are low the hold inputs follow the cleared slave, so the master agrees with it when the pins are released.

One pin low forces one write node of each latch, the state that a strike on one reset net gives (case C1). Each latch restores its node when the pulse ends. Note that Q is taken from s2, so a pulse on RESET_B2 alone with the clock low can take Q low for about the length of the pulse, although the stored value survives.

On the extracted cell at the slow corner a 200 ps pulse on both pins clears the cell with the clock high but not with the clock low, where the slave ring must flip through its 0.20 um keepers before the pins rise again. A 300 ps pulse clears it in both phases, and the reset check below records both the 400 ps and the 200 ps pulse. The shortest reset pulse is characterised with the cell's Liberty.

Clocks
------

Each side has a clock set of its own. An inverter from CLK gives clk_bk, and two inverters from clk_bk give clk_sk, which gates the nMOS of the slave write, and clk_mk, which gates the pMOS of the master write. clk_bk gates the other device of both writes. The set of side 1 serves the writes into m0 and s0, and that of side 2 the writes into m2 and s2. The third inverter lets each write take its clocks from poly links to the inverters beside it, which keeps the clocks off Metal2. A strike on one clock net opens or closes only one write of each latch.

Outputs
-------

Q = !s2 and Q_N = !s1, each through an inverter of its own. No other stage is driven from Q or Q_N, so the jumpers to the crosspoint and any strike on them do not reach the storage nodes.

A strike on s2 or s1 moves Q or Q_N for as long as the ring takes to restore the node, although the stored value survives. The strike bench measures the longest time an output spends on the wrong side of VDD/2 after any single strike of 100 fC (doc/strike.rst):

.. list-table::
   :header-rows: 1

   * - corner
     - Q
     - Q_N
     - flips in 352 strikes
   * - typ_1p20V_25C
     - 673 ps
     - 374 ps
     - 0
   * - slow_1p08V_125C
     - 1018 ps
     - 506 ps
     - 0

Both longest times come from strikes on the slave node that drives the output. Guarded outputs, each fed by two same-value slave nodes, are the change that removes them.

Device sizes
------------

Every device has L = 0.13 um and one finger, and the cell has 82 devices. Suffixes 1 and 2 name the copy.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 32

   * - group
     - devices
     - nMOS W (um)
     - pMOS W (um)
     - reason
   * - latch keepers
     - MNM0 to MNM3, MPM0 to MPM3, MNS0 to MNS3, MPS0 to MPS3
     - 0.20
     - 0.30
     - weak enough that a clocked inverter wins a write in time at the slow corner
   * - clocked inverters
     - MNW, MNWC, MPW, MPWC, MNV, MNVC, MPV, MPVC
     - 0.74
     - 1.12
     - two devices in series on each side drive a write node against its keepers
   * - reset pull-ups
     - MPRM0, MPRS0, MPRM2, MPRS2
     - none
     - 1.12
     - a pulse on both pins clears the cell at the slow corner in either clock phase, and a 200 ps pulse on one pin does not disturb it
   * - hold select NOR2
     - MNSS, MNSE, MPSS, MPSE
     - 0.42
     - 0.84
     - two pMOS in series, so twice the inverter's pMOS
   * - logic inverters and transmission gates
     - MNSB, MPSB, MNDS, MPDS, MNDD, MPDD, MNL, MPL, MNH, MPH, MNMD, MPMD, MNMH, MPMH
     - 0.42
     - 0.64
     - small loads inside the cell
   * - clock inverters
     - MNCB, MPCB, MNCS, MPCS, MNCM, MPCM
     - 0.50
     - 0.74
     - each output gates at most two clocked devices
   * - output inverters
     - MNQ, MPQ, MNQN, MPQN
     - 0.74
     - 1.12
     - the kit's output inverter in sg13g2_dfrbp_1

Pull-ups of 0.64 um do not clear the cell reliably with the clock low. In a sweep of the pulse width on the schematic at the slow corner they needed 190 to 195 ps there, while 1.12 um devices need about 100 ps on the schematic and 300 ps on the extracted cell.

Hardening rules
---------------

The cell is split into two sides. The nets of a side, those in its row below and the inner nodes of its write stacks, reach only the write nodes of that side, one in each latch.

.. list-table::
   :header-rows: 1

   * - side
     - write nodes
     - multiplexer copy
     - hold input
     - clock pair
     - reset pin
   * - 1
     - m0, s0
     - sel1, load1, mux1
     - hold1 = !s0
     - clk_b1, clk_s1, clk_m1
     - RESET_B1
   * - 2
     - m2, s2
     - sel2, load2, mux2
     - hold2 = !s2
     - clk_b2, clk_s2, clk_m2
     - RESET_B2

The rules of the plan and of the design review map to the circuit as follows:

- Copy k writes m0 or m2 and takes its hold from s0 or s2, which are exactly the nodes that reset driver k forces. A strike on any net of one side disturbs one node of each latch (R2).
- The two reset drivers have pins of their own, to be fed by separately buffered nets, so a strike on one reset net forces one side only (C1).
- Each copy is fed back from a different same-value slave node through an inverter of its own (C2). Q and Q_N have inverters of their own, and the hold path never starts at Q.
- The pre-multiplexer is the only internal stage that both sides share.
- A pair of nets, one on each side, can still flip the cell when struck together. Those pairs are held apart in the layout (C3).

Against the kit
---------------

The nearest cells of the kit are its scan flip-flop with reset, sg13g2_sdfrbp_1, and its plain flip-flop with reset, sg13g2_dfrbp_1. Sizes are the SIZE lines of sg13g2_stdcell.lef and device counts the M lines of each .SUBCKT in sg13g2_stdcell.cdl, both under $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - signal pins
     - devices
   * - zx_sedfr_dice_1
     - 54.24 x 3.78
     - 205.03
     - CLK, D, EN, SE, SI, RESET_B1, RESET_B2, Q, Q_N
     - 82
   * - sg13g2_sdfrbp_1
     - 18.24 x 3.78
     - 68.95
     - CLK, D, SCD, SCE, RESET_B, Q, Q_N
     - 46
   * - sg13g2_dfrbp_1
     - 13.92 x 3.78
     - 52.62
     - CLK, D, RESET_B, Q, Q_N
     - 34

The area goal of the cell is 206.84 um2, three times that of sg13g2_sdfrbp_1, and the drawn cell is 205.03 um2 (figure zx_sedfr_dice_1.area_um2 of the sign-off run).

Layout
------

The cell is 113 sites wide (54.24 um) in one row, drawn by layout/zx_sedfr_dice_1.tcl with the row compiler of layout/lib/row.tcl. From the left the row holds a terminal for EN, the pre-multiplexer, the hold-select NOR2, load inverter, multiplexer and hold inverter of copy 2, the same four stages of copy 1, the Q_N inverter, the slave ring, the Q inverter, the reset pull-ups, master write, clocks and slave write of side 1, the master ring, the slave write, clocks, master write and reset pull-ups of side 2, and a terminal for CLK. Each ring is two halves of two nodes 1.20 um apart. Inside a half the two nodes gate each other through poly links, and the four connections between the halves run on Metal2. Every internal net with a contact is labelled on its Metal1 so that its name survives extraction. The eight inner nodes of the write stacks (mw1_p to sw2_n) lie between two gates with no contact, so they carry no label and take their names from signoff's match against the schematic, which a layout that fails LVS loses.

Metal2 runs on the compiler's eight tracks between the rail bands, and the bands hold no metal above Metal1. The wiring takes at most 8 tracks at any x and at most 4 beside a pin site, against a budget of 8 and 5 (the layout log of ``make layout``). The long nets from the multiplexer copies to the writes share the tracks over the rings with the four connections of each ring, so several of them change track on a Metal2 jog.

Pins are Metal1, on a gate pad, a strap or a terminal. Each has a Via1 site on the block's grid, listed by ``make access`` from the LEF:

.. list-table::
   :header-rows: 1

   * - pin
     - on
     - site x, y (um)
   * - CLK
     - terminal at the right end
     - 53.76, 2.52
   * - D
     - strap of the pre-multiplexer
     - 4.32, 1.26
   * - EN
     - terminal at the left end
     - 0.48, 2.52
   * - SE
     - pad of the SE inverter
     - 1.44, 2.52
   * - SI
     - strap of the pre-multiplexer
     - 2.40, 2.10
   * - RESET_B1
     - pad of a side 1 pull-up
     - 29.76, 2.10
   * - RESET_B2
     - pad of a side 2 pull-up
     - 52.80, 2.10
   * - Q
     - output strap
     - 27.36, 2.10
   * - Q_N
     - output strap
     - 19.20, 2.10

EN and CLK have terminals, Metal1 pads with no device at the ends of the row, joined to their gates on Metal2, because more nets pass their gates than a site leaves room for. The sites of SI and RESET_B2 sit 0.03 and 0.04 um off their columns on a widened Metal1 tab, which saves two sites of width against aligning those columns.

A site's centred Metal2 landing of 0.72 um meets the rule, but OpenROAD draws its minimum-area patch from the via in one direction only, 0.57 um long. A first drawing whose SE and EN sites had cell Metal2 within that reach on both sides left 8 spacing violations at those pins in the routed test, and 6 after 40 router iterations. The sites are therefore placed so that one side also leaves room for the patch, and the routed test then ends with no violation. The row compiler refuses a site that leaves room on neither side (the figure patch_reach of template/slice.tcl), and it refuses the first drawing's SE, EN and SI sites.

The cell passes signoff's drc, lvs, pex, lef, original and abutment checks, the LEF access check and the routed test in ``make test``.

Pair distances
--------------

The table gives, for each candidate pair, the closest distance between drain diffusions of the two nets as drawn. The figures come from the column positions that the row compiler gives the layout script, with each drain diffusion running from its contact column to the edges of the gates beside it. Row pair_spacing requires at least 3.0 um, and the spacing probe that will judge it is not built yet. The NOR2s of the two copies stand apart, and a gap of 0.45 um before r1a keeps s0's pull-up off s2, because the redraw moved both pairs closer.

.. list-table::
   :header-rows: 1

   * - pair
     - closest columns
     - distance (um)
   * - m0, m2
     - c2, d2
     - 3.055
   * - m1, m3
     - c3, d3
     - 3.055
   * - s0, s2
     - e2, f2
     - 3.055
   * - s1, s3
     - e3, f3
     - 3.055
   * - mux1, mux2
     - t1b, t2b
     - 6.26
   * - hold1, hold2
     - h1c, h2c
     - 6.26
   * - sel1, sel2
     - a1, z2
     - 4.91
   * - load1, load2
     - l1c, l2c
     - 6.505
   * - clk_b1, clk_b2
     - k1b, k2b
     - 12.75

Reset check
-----------

doc/zx_sedfr_dice_1_reset.sp runs the extracted cell at the slow corner (``mos_ss``, 1.08 V, 125 C) with 30 ps edges and a 6 ns clock. A pulse on one pin is 200 ps long. Both pins are pulled low for 400 ps and, in the last two rows, for 200 ps. Q and Q_N are read 2 ns after each pulse ends. A value counts as the expected level when it lies within 10 % of VDD of that rail. With SE and EN low outside the loading edges, the last row also checks that the cleared cell holds 0 through the next rising edge.

.. list-table::
   :header-rows: 1

   * - pins low
     - CLK
     - stored
     - expected Q
     - Q (V)
     - Q_N (V)
   * - RESET_B1
     - high
     - 1
     - 1
     - 1.080
     - 0.000
   * - RESET_B1
     - low
     - 1
     - 1
     - 1.080
     - 0.000
   * - RESET_B2
     - high
     - 1
     - 1
     - 1.080
     - 0.000
   * - RESET_B2
     - low
     - 1
     - 1
     - 1.080
     - 0.000
   * - RESET_B1
     - low
     - 0
     - 0
     - 0.000
     - 1.080
   * - both
     - high
     - 1
     - 0
     - 0.000
     - 1.080
   * - both
     - low
     - 1
     - 0
     - 0.000
     - 1.080
   * - both, then one rising edge
     - low
     - 1
     - 0
     - 0.000
     - 1.080
   * - both, 200 ps
     - high
     - 1
     - 0
     - 0.000
     - 1.080
   * - both, 200 ps
     - low
     - 1
     - 0
     - 1.080
     - 0.000

The values are from one run of the deck on the extracted netlist of ``make extract``. Readings below 1 mV are given as 0.000. The last row is a miss: a 200 ps pulse on both pins leaves a stored 1 in place with the clock low, because the slave ring has not flipped when the pins rise. A 300 ps pulse clears it (one run of a copy of the deck with that width).

Timing and power
----------------

The characteriser writes the cell's Liberty at both corners from the extracted netlist (see doc/characterisation.rst for the definitions). The figures below are read from lib/zexbar_typ_1p20V_25C.lib and lib/zexbar_slow_1p08V_125C.lib as written by ``make lib``. Delays are at the table point of 80 ps input slew and 10 fF on each output, and the constraints are scalar, taken with 50 ps edges and 1 fF.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q, Q rising
     - 377 ps
     - 619 ps
   * - CLK to Q, Q falling
     - 576 ps
     - 878 ps
   * - CLK to Q_N, Q_N rising
     - 699 ps
     - 1099 ps
   * - CLK to Q_N, Q_N falling
     - 470 ps
     - 782 ps
   * - RESET_B1 and RESET_B2 to Q (clear)
     - 302 ps
     - 466 ps
   * - RESET_B1 and RESET_B2 to Q_N (preset)
     - 404 ps
     - 641 ps
   * - setup of D, rising and falling
     - 460 ps, 624 ps
     - 792 ps, 1030 ps
   * - hold of D, rising and falling
     - -378 ps, -550 ps
     - -558 ps, -885 ps
   * - setup of SE, the longest of its side states
     - 692 ps
     - 1132 ps
   * - setup of EN, the longest of its side states
     - 685 ps
     - 1121 ps
   * - recovery and removal of RESET_B1 and RESET_B2
     - 97 ps, -52 ps
     - 210 ps, -126 ps
   * - shortest CLK pulse, high and low
     - 503 ps, 449 ps
     - 798 ps, 719 ps
   * - shortest low pulse on both reset pins
     - 265 ps
     - 410 ps
   * - pin capacitance of CLK, D, SI
     - 12.8 fF, 34.3 fF, 34.3 fF
     - 12.6 fF, 34.5 fF, 34.4 fF
   * - pin capacitance of SE, EN, each RESET_B
     - 15.9 fF, 9.2 fF, 2.9 fF
     - 15.6 fF, 9.1 fF, 2.8 fF
   * - leakage, holding 0 and holding 1
     - 1.0 nW, 1.2 nW
     - 5.4 nW, 7.5 nW

Q falls well after Q rises, because a 0 is written by pulling s2 high through the two pMOS in series of each clocked write against the 0.20 um keepers. The balanced write of the latch is a later change and is not part of these figures. The hold times are negative because a data change takes longer through the pass gates of the two multiplexer stages to the write stacks than the clock takes to shut the clocked writes, so a change that starts shortly before the edge arrives too late to be written.

D and SI reach the multiplexers through the pass gates of the shared pre-multiplexer, so their source charges the data net, both multiplexer outputs and, with the clock low, the master as it flips. Their capacitance is the greatest over the quiet states, 34 fF, against 1.6 fF where the pre-multiplexer does not select the pin. A driver of D or SI must be sized for that load. SE reaches 15.9 fF with EN low, where it turns both hold selects, both loads and both multiplexer copies over, and 11.0 fF in its lightest state. CLK reaches 12.8 fF when it falls and the master takes a new value.

While both reset pins are low with the clock low, a master that would take a 1 (SE and SI high, or SE low with EN and D high) fights the reset pull-ups on m0 and m2, and the cell then draws 359 uW at the typical corner and 176 uW at the slow corner. The Liberty gives that state a leakage condition of its own. The cell leaks about 1 nW in every other state. The block must hold the data inputs low, or the scan clock high, while the resets are asserted, and the latch change that balances the write is the place to remove the fight.

The Verilog model's specify block takes its path delays from the middle of the typical tables, and its ``$setuphold`` limits from the greater of the rise and fall constraint of each pin. ``$recrem`` and ``$width`` are written as well. Icarus parses these timing checks but does not act on them.
