Characterisation
================

The characteriser (char/) writes one Liberty file per corner, ``zexbar_CORNER``, from the
netlists that ``signoff extract`` leaves in build/extracted/. It reads the corner's process,
supply and temperature from the ``[[corner]]`` tables of spec/zexbar.limits.toml, takes each
cell's area from the SIZE line of its LEF, and reads ports, function, three-state condition,
complementary pairs and related pins from char/cells.tcl. Every figure comes from ngspice runs
made through the shared runner in sim/, with the kit's models and model sections (for example
``mos_tt`` and ``mos_ss`` of cornerMOSlv.lib) and the solver tolerances that signoff uses when it
re-simulates.

Normal operation
----------------

Each input is driven by a straight ramp. Delays run from the input's 50 % crossing to the
output's 50 % crossing, and slews are 20 % to 80 % times. Tables are 5 x 5, input slew by
output load:

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input slew, 20 % to 80 % (ns)
     - 0.01, 0.03, 0.08, 0.2, 0.5
   * - output load (pF)
     - 0.001, 0.004, 0.01, 0.025, 0.06

The slews cover a line driver's edge on a short input line, and the loads run from a single
gate to a 16-row output line. One ngspice process runs a whole table in a control loop,
altering the ramp and the load between points, so the models load once per table.

What each figure means:

- ``cell_rise``, ``cell_fall`` and the transitions are the slowest of every legal side state
  that shows the arc. Pins that form a pair (EN and EN_B) always switch together.
- ``three_state_enable`` starts the output at the rail opposite to the one it will reach, held
  there by a pull that is let go 20 ps before the edge.
- ``three_state_disable`` runs from the enable pin's 50 % crossing to the output leaving its
  driven level by 10 % of the supply while a 50 kOhm pull draws it to the other rail. The
  figure therefore grows with the load. OpenSTA wants a transition on every arc, so the
  disable arcs repeat their delay table as their transition.
- Pin capacitance is charge over swing at 80 ps and 10 fF, the greatest over the legal states
  and for each edge. Static current through the pin is taken out first, as a straight line in
  the pin's voltage between its two settled values. A three-state output's capacitance is
  measured the same way from a source on the output with the driver off.
- An input with ``levels`` in its cell's entry of signoff/zexbar.toml is driven between those
  two voltages, with the ramp time of the full-rail slew and its delays timed from the middle
  of its swing, as signoff drives it. Every other input swings from 0 V to the supply.
- Internal energy is the supply energy of a run, less the leakage of its starting state and,
  for a rising output, less the load's CV\ :sup:`2`. The output pin carries it per input
  edge against slew and load. Each input carries the energy of the states in which it moves no
  output, by slew, under a ``when`` of the other pins.
- Leakage is the power of all sources at the operating point, for each ``when`` of the cell's
  description (the mean of the legal states that it covers) and, as the cell's default, the
  mean of every legal state.

A failed measurement, a missing value, an unread log line, a non-zero exit or a run that
passes its line or step limit stops the characteriser, so no figure is ever a stand-in zero.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - arcs
   * - zx_xpt_1
     - Z = !A with EN = 1 and EN_B = 0, else high impedance
     - A to Z, enable and disable from EN and from EN_B
   * - zx_tia_1
     - Y = A & EN, with A at VDD/2 +- 0.15 V
     - A to Y and EN to Y
   * - zx_tap_1
     - supplies only
     - none; area, two pg_pins and leakage

The sense amplifier's line is covered in doc/zx_tia_1.rst. Its capacitance comes from the
states with EN low, and its leakage includes the static current of an enabled amplifier.

The three leakage states of zx_xpt_1 are ``!A & EN & !EN_B``, ``A & EN & !EN_B`` and
``!EN & EN_B``. The tap cell has no devices in its extracted netlist, and its measured leakage
is zero.

Note that EN and EN_B each carry the full energy of the pair switching, because signoff's own
energy check judges each pin against the supplies. A power tool that toggles both pins counts
that energy twice.

Cross-check
-----------

We compared one delay and the tri-state output capacitance of zx_xpt_1 at the typical corner
with a separate deck, doc/characterisation_check.sp. It runs on the same extracted netlist with
ngspice's default tolerances, a 1 ps maximum step and ngspice's own ``meas``, so it shares
neither the characteriser's loop nor its crossing code. It measures the capacitance by a
small-signal AC analysis at nine output biases from 0 V to 1.2 V, not by charge over swing.
The run is::

    make extract
    mkdir -p build/check && cd build/check
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b ../../doc/characterisation_check.sp

and the Liberty figures come from ``make lib``.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - separate deck
     - difference
   * - A to Z ``cell_fall``, 80 ps, 10 fF
     - 96.49 ps
     - 96.47 ps
     - 0.02 %
   * - A to Z ``fall_transition``, 80 ps, 10 fF
     - 71.59 ps
     - 71.44 ps
     - 0.2 %
   * - Z capacitance, driver off
     - 1.818 fF
     - 1.80 to 1.88 fF, mean 1.82 fF
     - 0.1 % to the mean

A swapped edge would show, since ``cell_rise`` at the same point is 119.1 ps. For the
capacitance, the extracted wiring capacitances on Z add by hand to 0.52 fF. The remaining
1.30 fF belongs to the output diffusions of the two switch devices (0.25 um\ :sup:`2` n-type
and 0.38 um\ :sup:`2` p-type in the extracted netlist) with their gate overlap, so a factor of
2 in the Liberty value would stand out. The small-signal value varies by 4 % across the swing,
and A makes no difference with the driver off.

signoff's arcs check agrees with the same library within 2.2 % on every arc that it sampled
at both corners.

Run times
---------

The two central cells at both corners, 20 ngspice runs per corner, on this machine:

.. list-table::
   :header-rows: 1

   * - workers
     - typical
     - slow
     - both corners
   * - 2
     - 8.4 s
     - 9.1 s
     - 17.5 s
   * - 3
     - 6.9 s
     - 6.7 s
     - 13.6 s

About 1.5 s of each corner is the Tcl reading of the waveforms, which runs after the pool.
