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
     - Y = A & EN, A driven over VDD/2 +- 0.15 V as a stimulus
     - A to Y and EN to Y
   * - zx_tap_1
     - supplies only
     - none; area, two pg_pins and leakage
   * - zx_sedfr_dice_1
     - scan flip-flop, next state SE ? SI : (EN ? D : Q) on the rising edge of CLK, cleared by
       both reset pins low
     - CLK to Q and Q_N, clear from each reset pin, constraints of every input (below)

The sense amplifier's line is covered in doc/zx_tia_1.rst. Its capacitance comes from the
states with EN low, and its leakage includes the static current of an enabled amplifier.

The three leakage states of zx_xpt_1 are ``!A & EN & !EN_B``, ``A & EN & !EN_B`` and
``!EN & EN_B``. The tap cell has no devices in its extracted netlist, and its measured leakage
is zero.

EN and EN_B each carry the full energy of the pair switching, because signoff's own energy
check judges each pin against the supplies. A power tool that sees both pins toggle adds the
two figures and so reports twice the pair's energy. For one switching of the pair, take the
figure of one pin, or halve the tool's sum for the two enable pins.

Flip-flops
----------

A flip-flop's description in char/cells.tcl adds its ``ff`` function (clock, next state and
clear), the storage nodes of its two latches, the side states of its races and pulses, and the
conditions under which each pin's own energy is taken. Pins listed as ``together`` (RESET_B1
and RESET_B2) always switch together and carry the same figures. Every run starts from a state
set by ``.ic`` on the eight storage nodes: the slave holds the stored value, and the master
holds it too with the clock high, or the value that the next rising edge passes on with the
clock low.

- The CLK to Q and Q_N tables come from a capture of 1 and a capture of 0, and the clear
  tables from both reset pins falling with the clock low and with it high, the slower taken at
  each point. Both outputs carry the table's load. The table run lasts 1 ns longer than a
  combinational one, for the clock-to-output delay itself.
- Setup, hold, recovery, removal and the shortest pulses are scalar. Each is searched by
  bisection to 1 ps between a failing and a passing end (setup and recovery from -0.4 ns to
  1.6 ns, hold and removal from -1.6 ns to 0.4 ns, pulses from 20 ps to 2 ns). Both edges of a
  constraint have a 50 ps slew, the slew of signoff's own constraint runs, and the outputs
  carry 1 fF. ngspice stays open for the whole search (char/constraint.tcl), and the sources of
  the moving pins are altered between runs, so the models load once per constraint.
- A value passes when every output that switches stays within 10 % of the supply of its new
  rail from the reference edge plus 1.1 times the settling time it had at the passing end, to
  the end of the run. The reference edge is the rising clock edge, or for a reset pulse the
  reset's falling edge. An output that must keep its level passes when it stays within 10 %
  from the first edge on. A limit found this way lies where the output settles 10 % later than
  with time to spare, so signoff's run 30 % short of it is disturbed.
- Each constraint is the greatest over the side states of its pin. SE and EN are searched with
  the hold path and the scan or data path apart and with either value at stake, so SE has four
  side states for each edge and EN two.
- A pin's own energy comes from quiet runs, in which the pin turns over and no output moves,
  one state for each ``when`` condition and edge. CLK and the reset pins are taken at the five
  slews, the other pins at 80 ps as a scalar. An output's energy from CLK or from the resets is
  the event's, less the quiet energy of the same pin edge at the same slew, shared between Q
  and Q_N. A power tool that adds the clock pin's energy to both outputs' thus counts the event
  once.
- A pin's capacitance is the greatest over every legal state in which the pin turns over and
  no output moves, with the clear asserted or not, at 80 ps and 10 fF. The energy runs give it
  for their own states, and the other quiet states (512 of them for zx_sedfr_dice_1) run for
  the capacitance alone, with the same stimulus and run length. States that share the ``.ic``
  lines of their latches run in one ngspice process, which alters every input source between
  runs, so the netlist is set up once for each group. These runs take no energy and have no
  standing-current check, because with the clear asserted and the clock low a pin can start or
  end the master's fight with the reset pull-ups, which changes the supply current but not the
  charge through the pin's own source.
- Leakage is the supply power at the end of a 2 ns quiet transient from each state, since an
  operating point with the latches guided by ``.nodeset`` can settle at the wrong value. Each
  instance reports its stored value, and a state that lost it stops the characteriser. Up to
  six states are taken for each ``when`` condition.
- A run whose standing supply current changes by more than 1 uW between its start and its end
  has started or stopped a fight between drivers, and its energy is not the edge's. A pin's
  energy run of that kind stops the characteriser, and a table run of that kind gives no
  energy.

The figures of zx_sedfr_dice_1 are in doc/zx_sedfr_dice_1.rst. With both resets low and the
clock low, a master that would take a 1 fights the reset pull-ups, so the cell's leakage has
a condition for that state, and the energy conditions of the data pins hold both resets high.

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

Cross-check of the flip-flop
----------------------------

A second check covers zx_sedfr_dice_1 at the typical corner. The deck doc/sequential_check.sp
runs on the extracted netlist with ngspice's default integration and tolerances, with a source
on every input, and char/sequential_check.tcl compares what it prints with the setup of D, the
clock-to-Q delays and the pin capacitance of SE and CLK in the typical library. The script uses
none of the characteriser's bisection, crossing, waveform or state code, and ``make
crosscheck`` runs it after the crosspoint's check. The figures below are from this run on
build/lib/zexbar_typ_1p20V_25C.lib, which took 88 s with one ngspice process on one thread
(51 setup runs, two clock-to-Q runs and four capacitance runs)::

   tclsh char/sequential_check.tcl -lib build/lib/zexbar_typ_1p20V_25C.lib \
       -netlist build/extracted/zx_sedfr_dice_1.spice -deck doc/sequential_check.sp -run build/seqcheck

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - second figure
     - difference
     - limit
   * - D ``setup_rising`` ``rise_constraint``
     - 460.35 ps
     - 465 ps, first passing step of the sweep
     - -4.65 ps
     - 6 ps
   * - CLK to Q ``cell_rise`` at 80 ps and 10 fF
     - 377.24 ps
     - 378.14 ps, from the printed samples
     - -0.24 %
     - 3 %
   * - CLK to Q ``cell_fall`` at 80 ps and 10 fF
     - 576.15 ps
     - 580.07 ps, from the printed samples
     - -0.68 %
     - 3 %

The script fails on a row past its limit, on a missing or unreadable value, on a sweep in which
no step passes or no step fails, and on a library without the cell or one of the arcs.

Setup sweep
~~~~~~~~~~~

The sweep uses the characteriser's race for D rising. SE and SI are low, EN and both reset pins
are high, Q is stored 0 by ``.ic`` on the slave and master nodes, and Q and Q_N each carry 1 fF.
D and CLK both have 50 ps edges. The criterion is also the characteriser's, but it is worked out
from ngspice's ``meas``:

- A reference run with 1.6 ns of setup gives each output's settling time, from CLK's 50 %
  crossing to the output's last crossing into its band (Q rising through 1.08 V, Q_N falling
  through 0.12 V).
- A step passes when both outputs end inside their bands and last crossed into them no later
  than 1.1 times the reference settling time after the clock.

.. list-table::
   :header-rows: 1

   * - output
     - reference settling
     - latest allowed
     - at 460 ps of setup
     - at 465 ps of setup
   * - Q
     - 340.76 ps
     - 374.84 ps
     - 375.47 ps
     - 368.52 ps
   * - Q_N
     - 443.64 ps
     - 488.00 ps
     - 472.84 ps
     - 467.49 ps

The steps run from 350 ps to 595 ps by 5 ps. Q stays low up to 400 ps, settles too late from
405 ps to 460 ps and is in time from 465 ps on, so the sweep puts the setup at 465 ps. The first
passing step can lie up to one step above the sweep's own limit and the characteriser's value up
to its 1 ps resolution above its own, which gives the 6 ps limit. A factor of 2 would be over
450 ps off, and the setup of D falling (624.41 ps) in place of the rising one would be 159 ps off.

Clock to Q
~~~~~~~~~~

Q and Q_N each carry 10 fF and CLK rises in 133.3 ps (80 ps from 20 % to 80 %). The first run
captures 1 with D 1.75 ns ahead of the clock at 2 ns. The second captures 1 the same way, then
D falls and CLK falls and rises again, so that the edge at 4 ns captures 0 with D 1.66 ns ahead.
The state before each measured edge is therefore reached by clocking the cell, where the
characteriser sets it by ``.ic``. The run's maximum step is 1 ps, and the deck prints the samples
of CLK and Q on either side of 0.6 V. Each crossing is worked out by linear interpolation between
the two printed samples, t = t0 + (t1 - t0) (0.6 V - v0) / (v1 - v0). For Q rising:

.. list-table::
   :header-rows: 1

   * - signal
     - t0, v0
     - t1, v1
     - crossing
   * - CLK
     - 1999.83 ps, 0.598497 V
     - 2000.83 ps, 0.607497 V
     - 1999.83 ps + 1.00 ps x 0.001503 / 0.009000 = 1999.997 ps
   * - Q
     - 2377.17 ps, 0.591759 V
     - 2378.17 ps, 0.600242 V
     - 2377.17 ps + 1.00 ps x 0.008241 / 0.008483 = 2378.141 ps

The delay is 2378.141 ps - 1999.997 ps = 378.14 ps. For Q falling, the samples 0.606670 V at
4579.17 ps and 0.599225 V at 4580.17 ps give 4580.066 ps against CLK's 3999.997 ps, a delay of
580.07 ps. ngspice prints the sample times to 0.01 ps, which is why CLK's crossings are not
exactly at 2 ns and 4 ns. Both interpolated delays are longer than the Liberty's, by 0.90 ps and
3.92 ps. Q falls about 200 ps later than it rises, so a library with the two tables exchanged
would be 53 % and 35 % off.

Pin capacitance
~~~~~~~~~~~~~~~

Four more runs each clear the cell with both reset pins, release them at 0.5 ns and load Q with
a rising clock at 2 ns. The measured edges start at 4 ns and 6 ns, straight ramps of 133.3 ps
(80 ps from 20 % to 80 %), with 10 fF on Q and Q_N. ngspice's ``meas`` integrates the current of
the pin's source from 50 ps before each edge to 1.4 ns after its start, and the static current,
the mean of the currents at the two ends, is taken out. The capacitance is that charge over
1.2 V. A window in which Q or Q_N moves by more than a tenth of the supply, or in which the
current at an end times the window exceeds 0.5 % of the charge, fails the check.

.. list-table::
   :header-rows: 1

   * - state
     - edge
     - Liberty
     - deck
     - difference
   * - a: CLK 1, D 0, EN 1, SI 1, Q 1
     - SE rising
     - 15.84 fF
     - 10.99 fF
     - -30.6 %
   * - a
     - SE falling
     - 15.95 fF
     - 11.10 fF
     - -30.4 %
   * - b: CLK 1, D 1, EN 0, SI 0, Q 0
     - SE rising
     - 15.84 fF
     - 15.83 fF
     - -0.10 %
   * - b
     - SE falling
     - 15.95 fF
     - 15.85 fF
     - -0.62 %
   * - c: D 0, EN 1, SE 1, SI 1, Q 1
     - CLK rising
     - 11.98 fF
     - 11.98 fF
     - 0.00 %
   * - c
     - CLK falling
     - 12.80 fF
     - 11.98 fF
     - -6.4 %
   * - d: D 1, EN 1, SE 0, SI 0, Q 0
     - CLK falling
     - 12.80 fF
     - 12.80 fF
     - +0.03 %

The Liberty gives each pin and edge the greatest capacitance over the quiet states, so a state
fails when the deck lies more than 2 % above the Liberty. In states b, c and d the deck's
figures lie within 0.6 % of the greatest that the characteriser finds for each pin and edge at
this corner, so the Liberty fails as well when it lies more than 3 % above the greatest state of
the deck for a pin and edge. A Liberty with every capacitance doubled or halved therefore fails, and
so does one with CLK's rise and fall exchanged (11.98 fF against 12.80 fF). States a and c are
those that the characteriser's energy runs take, and with EN high SE moves neither select.

What is not compared
~~~~~~~~~~~~~~~~~~~~

- The setup of D falling, every hold figure, and the constraints of SI, SE, EN and the reset pins
  (recovery, removal and minimum pulse width).
- Other table points, the transition tables, the arcs of Q_N and the clear arcs from the reset
  pins.
- Energies, leakage, and the capacitance of D, SI, EN and the reset pins.
- The slow corner.

Run times
---------

The four cells at both corners, 137 ngspice processes a corner, from one run of ``bash
.ci/run`` on a clean clone of commit bc033bc pinned to two cores of this machine (``taskset -c
0,1``, two workers). The last row is commit 75a7b7e, before the capacitance runs, run the same
way on cores 2 and 3 of the same machine (98 processes a corner):

.. list-table::
   :header-rows: 1

   * - step
     - typical
     - slow
     - both corners
   * - ``make lib``
     - 565 s
     - 516 s
     - 1095 s
   * - ``make crosscheck``
     -
     -
     - 119 s
   * - ``make lib`` at 75a7b7e
     - 457 s
     - 419 s
     - 883 s

The flip-flop takes nearly all of it. Its capacitance runs add 39 processes and 512 short
transients a corner, 108 s at the typical corner and 97 s at the slow one. In an earlier
eight-worker run of the typical corner, before the capacitance runs, the 40 constraint searches
took about 70 % of the CPU time, at 13 runs each. The characterisation takes more than twice the
8 minutes that the plan gives it on two cores.

A search with signoff's coarser time-step tolerance (trtol 0.5 in place of 0.15), run on the
flip-flop of commit 6969484, ran about 40 % faster on its own, but it moved the setup of D rising from 475.0 ps to 473.0 ps, and the
flip-flop cross-check then failed with a difference of 6.95 ps against its 6 ps limit. The
searches therefore keep the tolerance of every other run.
