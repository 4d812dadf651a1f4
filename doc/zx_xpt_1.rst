zx_xpt_1, the crosspoint
========================

The crosspoint is the four-transistor tri-state inverter of Figure 4.3(b) in "Electronic Switching Techniques for Fiber Optic Networks" (section 4.1.2). The inverting devices, gated by the input line A, sit at the rails. The switch devices, gated by EN and EN_B from the crosspoint's flip-flop, sit at the output Z on the row's output line. An off crosspoint therefore shows the output line only the drains of its two switch devices, and the input signal cannot reach Z through the gate-drain overlap of the inverting devices.

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - W (um)
     - L (um)
   * - MNI
     - A
     - VSS and the inner node nlow
     - 0.74
     - 0.13
   * - MNS
     - EN
     - nlow and Z
     - 0.74
     - 0.13
   * - MPI
     - A
     - VDD and the inner node phigh
     - 1.12
     - 0.13
   * - MPS
     - EN_B
     - phigh and Z
     - 1.12
     - 0.13

Sizing
------

- The sense amplifier at the end of the row holds the output line near its logic threshold, so the crosspoint only has to deliver the current that develops the limited line swing across the amplifier's feedback gate. It does not have to slew a full-rail line. The dissertation used minimum devices for the stacked nMOS pair for this reason and widened the pMOS pair for symmetric drive (section 5.2.2).
- We use one finger of 0.74 um for both nMOS devices and 1.12 um for both pMOS devices. The 1.5 ratio is the kit's own for its minimum inverter and gives about equal pull-up and pull-down current through the two stacks.
- Every row adds the gate area of MNI and MPI, (0.74 + 1.12) x 0.13 = 0.24 um2, to its input line, and every column adds the drains of MNS and MPS to its output line. Both loads grow with the array, so neither stack is made wider than the swing needs. The lane and crosstalk benches, which are not built yet, will confirm the line swing, delay and energy with these sizes.
- One finger per device keeps every gate a straight poly stripe across one rectangular active region, and the inner nodes nlow and phigh are shared diffusion with no contact.

The cell is defined only with EN and EN_B complementary. With both high and A high, Z is pulled to VSS, and with both low and A low, Z is pulled to VDD. The Verilog model gives X for either state, and the sign-off entry restricts the inputs with ``legal = "EN ^ EN_B"``.

Layout
------

The cell is five sites wide, 2.40 um by 3.78 um (9.07 um2, against 16.33 um2 for sg13g2_einvn_2). Each series pair shares one rectangular active region, the nMOS pair from y = 0.50 um to 1.24 um and the pMOS pair from y = 2.18 um to 3.30 um. Along each region, from left to right, lie the drain contact of Z, the switch gate, a stretch of shared diffusion, the inverting gate and the source contact strapped to its rail.

.. list-table::
   :header-rows: 1

   * - devices
     - gate
     - gate centre x (um)
   * - MNS, MPS
     - EN on the nMOS and EN_B on the pMOS, two stripes in one column
     - 0.735
   * - MNI, MPI
     - A, one stripe across both regions
     - 1.600

The gate contacts sit in the gap between the regions. The EN and EN_B pins are Metal1 plates over the nMOS and pMOS pairs, where the shared diffusion carries no contact. The cell draws no Metal2, so the input track at x = 1.92 um (``slice::input_track_x``) stays free, and both enables are reached on the flip-flop's side of it.

The rails are tied as in the kit's cells, with nSD diffusion under VDD and pSD diffusion under VSS and one contact per site, rather than with Magic's ntap and ptap types, which make Magic write nBuLay. The pSD bands that run 0.07 um past both sides are written as the cell's MASKHINTS_PSD property, so the GDS carries the kit's bands.

Pin access
----------

Every pin covers the listed points with room for a Via1. Points are Metal2 tracks (x = 0.48 k) and Metal1 rows (y = 0.42 k) in the cell's own frame.

.. list-table::
   :header-rows: 1

   * - pin
     - points (x, y) in um
     - reached by
   * - A
     - (1.92, 1.68)
     - Via1 from the input track
   * - EN
     - x 0.96 or 1.44, y 0.84 or 1.26
     - jumper from Q
   * - EN_B
     - x 0.96 or 1.44, y 2.10, 2.52 or 2.94
     - jumper from Q_N
   * - Z
     - (0.48, 1.68)
     - Via1 and Via2 stack to the output line on Metal3 track 4
   * - VDD, VSS
     - rails over the whole width
     - abutment

In the LEF (lef/zx_xpt_1.lef) every pin is given by its Metal1 shapes only. The gate poly that Magic lists under A, EN and EN_B is left out, as in the kit's own cells, where the tech LEF declares GatPoly a masterslice layer. All of the cell's metal belongs to a pin, so the LEF has no OBS.
