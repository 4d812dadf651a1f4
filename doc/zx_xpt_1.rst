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
