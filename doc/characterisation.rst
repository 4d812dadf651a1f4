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

EN and EN_B each carry the full energy of the pair switching, because signoff's own energy
check judges each pin against the supplies. A power tool that sees both pins toggle adds the
two figures and so reports twice the pair's energy. For one switching of the pair, take the
figure of one pin, or halve the tool's sum for the two enable pins.

Cross-check
-----------

``make crosscheck``, part of ``make test``, compares figures of zx_xpt_1 at the typical corner,
80 ps and 10 fF, with a separate deck, doc/characterisation_check.sp, and fails when one is
outside its limit. The deck runs on the same extracted netlist with ngspice's default
tolerances, a 1 ps maximum step and ngspice's own ``meas``, so it shares neither the
characteriser's loop nor its crossing code. Its enable pins are driven as the pair switches
(EN falling while EN_B rises, and the reverse), each energy cell has a supply of its own, and
Z starts at its level from an ``.ic`` rather than from a pull that is let go. The output
capacitance comes from a small-signal AC analysis at nine output biases from 0 V to 1.2 V, not
from charge over swing. The script is char/crosscheck.tcl, and the figures below are from its
run on the committed typical library.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - separate deck
     - difference
     - limit
   * - A to Z ``cell_fall``
     - 96.49 ps
     - 96.46 ps
     - +0.03 %
     - 2 %
   * - A to Z ``fall_transition``
     - 71.59 ps
     - 71.44 ps
     - +0.2 %
     - 3 %
   * - Z capacitance, driver off
     - 1.818 fF
     - 1.822 fF (mean, 1.80 to 1.88 fF)
     - -0.2 %
     - 5 %
   * - EN to Z ``three_state_disable``, Z rising
     - 53.11 ps
     - 52.99 ps
     - +0.2 %
     - 3 %
   * - EN to Z ``three_state_disable``, Z falling
     - 66.13 ps
     - 65.98 ps
     - +0.2 %
     - 3 %
   * - EN energy, enable with A low
     - 2.209 fJ
     - 2.175 fJ
     - +1.6 %
     - 5 %
   * - EN energy, enable with A high
     - 1.198 fJ
     - 1.180 fJ
     - +1.6 %
     - 5 %
   * - EN energy, disable with A low
     - -1.292 fJ
     - -1.292 fJ
     - 0.0 %
     - 5 %
   * - EN energy, disable with A high
     - -0.808 fJ
     - -0.808 fJ
     - 0.0 %
     - 5 %

The EN_B arcs and energies are compared with the same deck figures and agree to the same
digits. The deck's energy is that of the pair, so a library that counted the pair twice
would be 100 % off, and a swapped disable edge would be 20 % off, since the rising and
falling disable delays differ by that much. Disabling returns charge to VDD, so its energies
are negative. Over a whole enable and disable cycle the pair draws 0.92 fJ with A low and
0.39 fJ with A high.

The disable delay is also worked out by hand. Once the switch opens, the 50 kOhm pull charges
the 10 fF load and the 1.818 fF of Z from the level V0 where the driver held it (46 mV for a
rising Z and 1.119 V for a falling one, from the deck). Z then leaves that level by 0.12 V after
R C ln((VDD - V0) / (VDD - V0 - 0.12 V)) for a rising Z, and after R C ln(V0 / (V0 - 0.12 V))
for a falling one.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - by hand
     - difference
     - limit
   * - disable delay, Z rising
     - 53.11 ps
     - 64.91 ps
     - -18 %
     - 25 %
   * - disable delay, Z falling
     - 66.13 ps
     - 67.03 ps
     - -1.3 %
     - 25 %
   * - growth with load from 25 fF to 60 fF, Z rising
     - 5.467 ps/fF
     - 5.492 ps/fF
     - -0.5 %
     - 5 %
   * - growth with load from 25 fF to 60 fF, Z falling
     - 5.672 ps/fF
     - 5.672 ps/fF
     - 0.0 %
     - 5 %

The hand delay takes the switch to open at the enable's 50 % crossing, which is why it is
looser than the slope. A factor of 2 in either would fail its row.

For the capacitance, the extracted wiring capacitances on Z add by hand to 0.52 fF. The
remaining 1.30 fF belongs to the output diffusions of the two switch devices (0.25 um\ :sup:`2`
n-type and 0.38 um\ :sup:`2` p-type in the extracted netlist) with their gate overlap, so a
factor of 2 in the Liberty value would stand out. A makes no difference with the driver off.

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
