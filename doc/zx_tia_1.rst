zx_tia_1, the sense amplifier
=============================

zx_tia_1 sits at the end of every output line. It is the transresistance amplifier of Figure 4.27 in "Electronic Switching Techniques for Fiber Optic Networks" (section 4.4.7), an inverter with a CMOS transmission gate from its output back to its input. The inverter biases itself, and with it the line, at its own logic threshold. The current of the one enabled crosspoint on the line flows through the feedback gate, so the line moves only a little while the sense node swings by the current times the gate's resistance. A NOR2 gated by the enable restores the sense node to full swing, and the cell gives Y = A & EN.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - A
     - input
     - the output line, held near the logic threshold while enabled
   * - EN
     - input
     - enable, high for an active row
   * - Y
     - output
     - restored data, A & EN
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Every device has L = 0.13 um and one finger per device. A multiplier m gives the number of devices in parallel.

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - W (um)
     - m
   * - MNE
     - EN
     - VSS and en_b
     - 0.50
     - 1
   * - MPE
     - EN
     - VDD and en_b
     - 0.74
     - 1
   * - MNA
     - A
     - VSS and sense
     - 0.74
     - 3
   * - MPA
     - A
     - VDD and sense
     - 1.00
     - 3
   * - MNF
     - EN
     - A and sense
     - 0.74
     - 1
   * - MPF
     - en_b
     - A and sense
     - 1.12
     - 1
   * - MND1
     - en_b
     - A and the inner node pull
     - 0.30
     - 1
   * - MND2
     - en_b
     - pull and VSS
     - 0.30
     - 1
   * - MPN1
     - en_b
     - VDD and the inner node nor_p
     - 1.12
     - 1
   * - MPN2
     - sense
     - nor_p and Y
     - 1.12
     - 1
   * - MNN1
     - sense
     - Y and VSS
     - 0.64
     - 1
   * - MNN2
     - en_b
     - Y and VSS
     - 0.50
     - 1

MNE and MPE form the enable inverter, MNA and MPA the sense inverter, MNF and MPF the feedback gate, MND1 and MND2 the standby pull-down, and the last four the restoring NOR2.

Normal operation
----------------

With EN high, en_b is low, both feedback devices conduct and the pull-down is off. With no input current the sense inverter settles with A and sense at its logic threshold, where both of its devices are in saturation and its gain is highest. The NOR2 sees en_b low and acts as an inverter from sense to Y.

An enabled crosspoint sources or sinks a current into the line. That current has to pass through the feedback gate to the sense node and return through the inverter, so the line moves by the current times the input resistance of equation 4.26 and the sense node by about the current times the gate's resistance (4.27). The NOR2's threshold is sized to the sense inverter's threshold, so the sense swing crosses it in both directions and Y follows A.

The state of an enabled row with no crosspoint on is illegal (design review R1). It leaves the line, the sense node and the NOR2 input at the threshold, and Y is then undefined.

Standby
-------

With EN low, en_b is high. The feedback gate is off, MND1 and MND2 pull the line to VSS and the sense node goes to VDD. MNN2 holds Y low whatever the sense node does. Every inverter and NOR2 input then sits at a rail, so the disabled cell draws only leakage.

Sense inverter ratio
--------------------

We use three 1.00 um pMOS over three 0.74 um nMOS, a width ratio of 1.35. Three devices in parallel give a transconductance well above the feedback gate's conductance (754 uS against 120 uS at tt), as 4.27 needs for a transresistance close to the gate's resistance.

At the threshold both devices run with the drain at about VDD/2 and the gate only some 0.1 V above V_T, so we characterise them there. Each device is swept alone with its drain at VDD/2 and its source and body on the rail, 0.74 um nMOS and 1.00 um pMOS at L = 0.13 um, in 5 mV steps. The definitions are these:

- V_T and k_S (A2.4) come from the least-squares tangent of I_DS over V_GS = VDD/2 +- 50 mV. V_T is where the tangent reaches zero current, and k_S is its slope divided by W/L.
- V_T and k' for the long-channel law (A2.1) come from the same fit on the square root of I_DS, so that k'/2 (W/L) is the square of its slope.

.. list-table:: Device parameters (study/threshold_hand.tcl)
   :header-rows: 1

   * - parameter
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - V_Tn, A2.4 (V)
     - 0.5025
     - 0.4536
   * - abs(V_Tp), A2.4 (V)
     - 0.4900
     - 0.4450
   * - k_Sn (uA/V per square)
     - 23.64
     - 12.24
   * - k_Sp (uA/V per square)
     - 15.28
     - 8.15
   * - V_Tn, A2.1 (V)
     - 0.4090
     - 0.3717
   * - abs(V_Tp), A2.1 (V)
     - 0.3839
     - 0.3543
   * - k'n (uA/V2)
     - 123.3
     - 72.4
   * - k'p (uA/V2)
     - 70.6
     - 43.7
   * - beta_R of the drawn inverter, A2.7
     - 0.873
     - 0.900
   * - beta_R of the drawn inverter, A2.3
     - 0.774
     - 0.817

With V_Tn above abs(V_Tp), A2.6 puts the threshold at VDD/2 for a beta_R a little below one, 0.89 at tt and 0.91 at ss from these parameters. The drawn ratio gives 0.873 and 0.900, close to both. The threshold is set mostly by the devices' thresholds and moves little with the ratio. A threefold change of the width ratio, from 1 to 3, moves it by 55 mV at tt and 48 mV at ss. A wider pMOS would buy little and would add input capacitance to the line.

Threshold
---------

The table compares the simulated threshold of the schematic inverter, input tied to output, with A2.6 and A2.2. The nMOS is 0.74 um and the pMOS width sets the ratio. The row at 1.35 is the drawn inverter, and its three-device version in the cell gives the same figure.

.. list-table:: V_LT in V (study/threshold_hand.tcl)
   :header-rows: 1

   * - p/n width
     - typ sim
     - typ A2.6
     - typ A2.2
     - slow sim
     - slow A2.6
     - slow A2.2
   * - 0.50
     - 0.5478
     - 0.5532
     - 0.5509
     - 0.4933
     - 0.4989
     - 0.4973
   * - 1.00
     - 0.5843
     - 0.5840
     - 0.5844
     - 0.5264
     - 0.5261
     - 0.5265
   * - 1.35
     - 0.5998
     - 0.5992
     - 0.5995
     - 0.5400
     - 0.5395
     - 0.5398
   * - 2.00
     - 0.6196
     - 0.6195
     - 0.6195
     - 0.5571
     - 0.5572
     - 0.5571
   * - 3.00
     - 0.6394
     - 0.6394
     - 0.6399
     - 0.5743
     - 0.5745
     - 0.5748

The drawn inverter's threshold is 0.2 mV below VDD/2 at tt and within 0.1 mV of it at ss. The feedback gate study also ties it at the slow process, 1.08 V and -40 C, and finds 0.5391 V, 0.9 mV below VDD/2.

Notes on the comparison:

- A2.6 agrees with the simulation to within 1 mV from a ratio of 1 to 3 at both corners. At 0.5 it is 5.4 mV (tt) and 5.6 mV (ss) high. The 0.37 um pMOS there is much narrower than the 1.00 um device the parameters came from, and the beta_R that would fit the simulation is 14 to 16 % below the one from A2.7.
- A factor of 2 in beta_R would move A2.6's threshold of the drawn inverter by 35 mV at tt and 31 mV at ss, which the table would show at once. The script also stops if the simulated or either predicted threshold fails to rise with the ratio, which is what a p and n swapped in beta_R or in the deck would give.
- A2.2 agrees as closely as A2.6 (worst 3.1 mV at tt and 4.0 mV at ss, both at 0.5). Both laws are fitted at the same bias, and near it they describe the same curve. Their threshold voltages differ by about 0.1 V, so the contrast between the two laws drawn in Figure A2.1, which uses one set of thresholds for both, does not appear here.

Feedback gate
-------------

The gate is drawn with the crosspoint's own widths, 0.74 um nMOS and 1.12 um pMOS. Its conductance G_f is measured with the nMOS gate at VDD, the pMOS gate at VSS and both terminals at VDD/2, by a DC step of +-1 mV. The sense inverter's g_m and G_o are measured with its input and output at its own threshold, by the same step on the input and on the output. The 1.0 um by 1.0 um gate is included because the estimate behind design review R5 used it.

.. list-table:: Small-signal figures (study/feedback_gate.tcl)
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
     - ss, 1.08 V, -40 C
   * - G_f, drawn gate (uS)
     - 119.5
     - 53.7
     - 4.7
   * - G_f, 1.0 um by 1.0 um gate (uS)
     - 140.5
     - 62.7
     - 6.0
   * - g_m, sense inverter (uS)
     - 753.8
     - 394.7
     - 147.9
   * - G_o, sense inverter (uS)
     - 43.7
     - 24.8
     - 6.9
   * - transresistance, 4.27 (kOhm)
     - -6.66
     - -15.1
     - -197
   * - input resistance, 4.26 (kOhm)
     - 1.71
     - 3.48
     - 16.0

The 1.0 um gate gives 62.7 uS at ss 125 C and 6.0 uS at ss -40 C, in line with that estimate.

R5 holds as stated. At the slow process and 1.08 V each feedback device has about 0.54 V of gate drive, only some 0.1 V above the thresholds measured at 125 C, and the thresholds rise further in the cold. Going from 125 C to -40 C costs the drawn gate a factor of 11 (25 from tt). The inverter's transconductance falls by a factor of 2.7 over the same step, so at -40 C the transresistance is about 30 times that at tt. In the small-signal picture about 3 uA of crosspoint current would then move the sense node by VDD/2, and the amplifier limits rather than amplifies.

The gate size sits between two limits:

- A wider gate lowers the transresistance, so the sense swing shrinks with it. At tt, where the gate conducts most, the swing must still carry the NOR2 clearly past its threshold in both directions.
- A narrower gate raises the transresistance until one inverter device leaves saturation at the ends of the swing. The gain then falls, the line's input resistance rises and the line swing grows towards the 40 % of VDD of line_swing.

Both limits are simulated in a schematic sketch of one lane. An ideal source with 20 ps edges drives the input of one enabled zx_xpt_1 with the pattern 0 1 0 0 1 1 1 0 1 0 at 2.5 Gb/s. Three disabled crosspoints and 8 fF load the line, and Y drives 5 fF. The 8 fF is an assumed figure for the wire, not an extracted one. The widths of MNF and MPF are scaled together by the gate factor, and a factor of 1 is the drawn gate.

- Swings are taken after the first bit.
- A delay runs from the source's 50 % crossing to Y's, and the worst edge is given. Edges are named by Y, which is the complement of the source because the crosspoint inverts.
- A bit is followed when Y comes within 10 % of VDD of the right rail before it moves on to the next bit. The count in parentheses is the stricter one, with Y already there at the next source edge.

.. list-table:: Lane sketch, gate widths scaled from the drawn 0.74 um and 1.12 um (study/lane_sketch.tcl)
   :header-rows: 1

   * - case
     - gate factor
     - line swing (% VDD)
     - sense min (V)
     - sense max (V)
     - worst Y rise (ps)
     - worst Y fall (ps)
     - bits followed
   * - tt, 1.2 V, 25 C
     - 0.5
     - 38.5
     - 0.155
     - 1.079
     - 173.1
     - 122.5
     - 10 (10)
   * - tt, 1.2 V, 25 C
     - 1
     - 31.7
     - 0.316
     - 0.930
     - 180.7
     - 134.5
     - 10 (10)
   * - tt, 1.2 V, 25 C
     - 2
     - 27.3
     - 0.447
     - 0.761
     - 229.4
     - 200.6
     - 10 (10)
   * - ss, 1.08 V, 125 C
     - 0.5
     - 41.7
     - 0.121
     - 0.976
     - 282.4
     - 210.2
     - 10 (10)
   * - ss, 1.08 V, 125 C
     - 1
     - 34.8
     - 0.265
     - 0.847
     - 298.2
     - 231.1
     - 10 (8)
   * - ss, 1.08 V, 125 C
     - 2
     - 30.4
     - 0.386
     - 0.698
     - 382.5
     - 347.5
     - 8 (6)
   * - ss, 1.08 V, -40 C
     - 0.5
     - 51.4
     - 0.110
     - 0.986
     - 323.0
     - 238.6
     - 10 (8)
   * - ss, 1.08 V, -40 C
     - 1
     - 46.4
     - 0.233
     - 0.867
     - 358.1
     - 278.0
     - 10 (8)
   * - ss, 1.08 V, -40 C
     - 2
     - 42.9
     - 0.341
     - 0.737
     - 455.6, one edge missed
     - 487.7, one edge missed
     - 7 (6)

The sense node crosses VDD/2 in both directions in every run, and Y crosses VDD/2 on every edge except with the doubled gate at -40 C.

The drawn gate keeps the line swing at 31.7 % of VDD at tt and 34.8 % at ss 125 C, below the 40 % of line_swing. The half-width gate already reaches 41.7 % at ss 125 C and takes the sense node to within 0.13 V of both rails, and the doubled gate narrows the sense swing to 0.45 to 0.76 V at tt and loses isolated bits at ss. The drawn gate follows every bit at all three cases, with worst delays of 181 ps at tt and 358 ps at ss -40 C, but at the slow process Y is still more than 10 % of VDD from the rail at the next source edge on the one-bit highs (bits 7 and 9, counted from 0). At -40 C its line swing of 46.4 % is above 40 %, a case that line_swing does not cover.

These figures come from ``tclsh study/lane_sketch.tcl``, a schematic sketch with an assumed 8 fF line and an ideal source in place of the line driver. The lane bench remains the judge, with line_swing, lane_delay and lane_eye and the cold rows lane_delay_cold and lane_eye_cold. The gate will be resized at the cold corner if those rows fail.

Damping
-------

We evaluate the critical damping condition of section 4.4.7 for a 4-row line at the same three cases. C_i is the line plus the amplifier's input, and C_o is the sense node. The capacitances are rough:

- The line is taken as 8 fF, the wire and the drains of four crosspoints. This is an estimate and not extracted.
- The amplifier's input, C_o and the capacitance C_f between A and sense come from an AC run at 1 GHz of the whole schematic cell at its own bias, each node driven in turn while the other is held. Y is unloaded. C_o includes the NOR2's input, which sits at its threshold at this bias and shows its Miller capacitance.

.. list-table:: Damping for a 4-row line (study/feedback_gate.tcl)
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
     - ss, 1.08 V, -40 C
   * - C_i, line and amplifier input (fF)
     - 15.3
     - 14.8
     - 14.1
   * - amplifier input (fF)
     - 7.3
     - 6.8
     - 6.1
   * - C_o (fF)
     - 13.8
     - 9.1
     - 5.9
   * - C_f (fF)
     - 2.6
     - 2.5
     - 2.7
   * - C_i/C_o against g_m/G_o (4.30)
     - 1.1 against 17.2
     - 1.6 against 15.9
     - 2.4 against 21.3
   * - C_i (G_f + G_o)^2 / 4 C_o g_m G_f (4.28)
     - 0.082
     - 0.118
     - 0.117
   * - critical G_f, roots of 4.29 (uS)
     - 0.7 and 2616
     - 0.7 and 925
     - 0.2 and 232
   * - damping factor, 4.28
     - 0.29
     - 0.34
     - 0.34
   * - damping factor, two poles with C_f
     - 0.60
     - 0.65
     - 0.97
   * - natural frequency of the pole pair (GHz)
     - 2.90
     - 1.71
     - 0.37

Condition 4.30 holds at all three cases, so a critically damping G_f exists. The drawn gate lies between the two roots of 4.29, where the dissertation predicts an under-damped output, and 4.28 gives a damping factor near 0.3.

Equation 4.28 assumes C_i/C_f well above g_m/G_o. Here C_i/C_f is 5 to 6 against 16 to 21, so we also give the damping factor of the two poles of the small-signal model of Figure 4.27 with C_f kept and no term dropped. It is 0.60 at tt and 0.65 at ss 125 C, a modest overshoot. At -40 C the response is close to critical but the pole pair falls to 0.37 GHz, well below the 1.25 GHz Nyquist frequency of 2.5 Gb/s. All of these are small-signal figures at the bias point, and the lane bench decides.

Restoring NOR2
--------------

The NOR2 takes two 1.12 um pMOS in series against a 0.64 um nMOS on the S input, which puts its S-input threshold at the sense inverter's. Its threshold is simulated with en_b low and Y tied to S.

.. list-table:: S-input threshold of the NOR2 (study/threshold_hand.tcl)
   :header-rows: 1

   * - corner
     - NOR2 (V)
     - offset from VDD/2 (mV)
     - sense inverter (V)
   * - typ_1p20V_25C
     - 0.6029
     - +2.9
     - 0.5998
   * - slow_1p08V_125C
     - 0.5453
     - +5.3
     - 0.5400

The NOR2 sits 3.1 mV above the sense node's bias at tt and 5.3 mV above it at ss, small against the sense swing.

Runs
----

The figures of the sections above come from the schematic in cells/zx_tia_1.cdl with the kit's models (``mos_tt`` or ``mos_ss`` of cornerMOSlv.lib) and no extracted parasitics. The scripts run ngspice in build/study/ and print one ``name = value`` line per figure. The sections below use the extracted cell, in the sign-off run and in the Liberty from ``make lib``.

.. list-table::
   :header-rows: 1

   * - run
     - corners
     - figures
   * - ``tclsh study/threshold_hand.tcl``
     - typ_1p20V_25C, slow_1p08V_125C
     - device parameters, thresholds and A2.6 and A2.2 over the ratio sweep, NOR2 threshold
   * - ``tclsh study/feedback_gate.tcl``
     - typ_1p20V_25C, slow_1p08V_125C, and slow_1p08V_125C at -40 C
     - G_f, g_m, G_o, threshold, capacitances and damping
   * - ``tclsh study/lane_sketch.tcl``
     - typ_1p20V_25C, slow_1p08V_125C, and slow_1p08V_125C at -40 C
     - line swing, sense node range, delays and bits followed of one lane, with the feedback gate at 0.5, 1 and 2 times its width

The arithmetic of the scripts is covered by tests/test_threshold_hand.tcl, tests/test_feedback_gate.tcl and tests/test_lane_sketch.tcl.

Sign-off threshold
------------------

The sign-off figure is amp_dc.threshold_offset_mV of the amp_dc bench (benches/amp_dc.sp), held by row amp_threshold to +-30 mV at both corners. The bench sweeps A on the extracted cell with EN high and probes the sense node. The crossing of input and output is the inverter's threshold, because the feedback gate carries no current where the two are equal. benches/threshold.tcl finds the single crossing and refuses a sweep with none, with two, or with a rising difference.

.. list-table:: amp_dc on the extracted cell (signoff run signoff/zexbar.toml)
   :header-rows: 1

   * - corner
     - threshold (V)
     - offset (mV)
     - A2.6 (V)
   * - typ_1p20V_25C
     - 0.59981
     - -0.188
     - 0.5992
   * - slow_1p08V_125C
     - 0.53999
     - -0.007
     - 0.5395

The extracted threshold agrees with the schematic one to 0.1 mV, since the extraction adds only capacitance, and with A2.6 to 0.6 mV at tt and 0.5 mV at ss. A factor of 2 in beta_R would move A2.6 by 31 to 35 mV, and a swapped sense would move the offset's sign with the ratio, so both would show against this comparison.

Layout
------

The cell is 12 sites wide, 5.76 um by 3.78 um (21.77 um2), on the slice template's rails, wells and implant bands. From left to right it holds the NOR2 (with Y at the left end), the three sense inverter fingers, the feedback gate, the pull-down and the enable inverter. The nMOS devices hang from y = 1.24 um and the pMOS devices stand on y = 2.18 um, so that narrow devices leave their room at the rails. Gate contacts sit in the band between the rows on two levels, 1.46 um and 1.96 um.

The sense node (two straps) and the line A (one strap) each join their nMOS and pMOS drains across the middle band, so they split it into pieces. Three nets cross them on Metal2:

- A runs from the contact on the gate bar of the three fingers up to y = 2.40 um and across to a via on the A strap.
- EN runs from the feedback nMOS gate up to y = 1.94 um, across the A strap and down to the EN strip at x = 4.80 um.
- en_b runs at y = 2.82 um, above the A jumper, from a second contact on the poly comb at x = 3.51 um to the NOR2 gate.

Everything else is on Metal1 and poly. The feedback pMOS gate and both pull-down gates share one poly comb, which also carries en_b under the A strap to the second contact.

.. list-table:: Pins in the LEF (lef/zx_tia_1.lef)
   :header-rows: 1

   * - pin
     - layer
     - shape
   * - A
     - Metal1
     - the A strap at x = 3.92 um with its via pad and two site pads, and the pad on the gate bar at x = 2.57 um
   * - EN
     - Metal1
     - the pad on the feedback gate at x = 3.51 um, the strip from x = 4.18 um to 5.19 um at y = 1.46 um, and a finger at x = 4.32 um down to y = 0.70 um
   * - Y
     - Metal1
     - the strap from the NOR2 drains at the left end, x = 0.22 um to 0.89 um, with a site pad at x = 0.48 um
   * - VDD, VSS
     - Metal1
     - the rails

Every pin is given by its Metal1 shapes only, so that a router reaches each of them on Metal1 or through a Via1 at one of its sites. The Metal2 jumpers of A, EN and en_b are OBS on Metal2, and the LEF holds no poly. The two Metal1 pieces of A are joined only through the A jumper, and those of EN only through the EN jumper, so each pin is one PORT whose pieces do not touch in the LEF. The macro generator will drop the output line's via from Metal3 on the A jumper.

Each signal pin offers two Via1 sites on the block's grid, by the pin access rule of the slice template. All Metal2 of the cell lies between y = 1.355 um and 2.92 um, clear of the rail band, and the landings at the sites sit below and above the jumpers. The closest jumper is 0.215 um from a landing, the A via beside the upper A site.

.. list-table:: Via1 sites (cell frame, um)
   :header-rows: 1

   * - pin
     - x
     - y (track)
   * - A
     - 3.84
     - 0.84 (2)
   * - A
     - 4.32
     - 2.94 (7)
   * - EN
     - 4.32
     - 0.84 (2)
   * - EN
     - 4.32
     - 1.26 (3)
   * - Y
     - 0.48
     - 2.52 (6)
   * - Y
     - 0.48
     - 2.94 (7)

The cell passes the kit's DRC and LVS, extraction, abutment with itself and the kit's cells in every flip, and the LEF and original checks in the sign-off run.

Characterisation
----------------

A is a row line, not a logic input. The cell's sign-off entry drives it between VDD/2 - 0.15 V and VDD/2 + 0.15 V in the sign-off logic, arcs and leakage runs. These two levels are a characterisation stimulus, not the levels of a line in the macro: one enabled crosspoint on a real line swings it further, and the middle of that swing lies below VDD/2. The characteriser reads the same entry and drives A over those levels with the ramp time of the full-rail slew, so that its tables and the sign-off re-simulation share one stimulus. Delays from A are timed from the middle of the stimulus, which is VDD/2. Ramped rail to rail instead, the delays and slews came out 11 % to 41 % below the sign-off re-simulation at the points it checked, far outside the 5 % of the arcs check. A lane timed by adding zx_xpt_1's A-to-Z tables, which swing Z rail to rail into a capacitor, to these A tables comes out longer than the lane is. A lane's delay is the row lane_delay of the lane bench, which is not built yet.

Two figures need care:

- A has a static path to the sense node while enabled and to VSS through the pull-down while disabled. The characteriser takes the static current out of the charge as a straight line in the pin's voltage between its two settled values, which is exact for a resistive path. With EN high the source current is the amplifier's transresistance current and holds no capacitance, so A's capacitance comes from the runs with EN low. It is 18.6 fF at tt.
- Leakage counts every source above 0 V. With EN high and A held at a level, the inverter conducts and the feedback gate carries current from the source, 74 to 88 uW at tt. This is the cell's static power in an enabled row. With EN low and A held at a level the pull-down draws from the source. In the macro the line is then left to the pull-down, and the cell draws only leakage.

The Verilog model is Y = A & EN, which gives X for a floating line (A = z) on an enabled row.
