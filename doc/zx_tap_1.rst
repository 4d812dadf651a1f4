zx_tap_1, the slice tap
=======================

zx_tap_1 closes both ends of every slice and serves as the library's tap cell. It has no devices and only the ports VDD and VSS. Each well is tied by a closed ring of tie diffusion with a contact on every side, joined by Metal1 to its rail, so that carriers collected near a slice end and any latch-up current have a low-resistance path to the supply.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - size
     - 3 sites, 1.44 um by 3.78 um (5.44 um2)
   * - p-tie ring (pSD)
     - y = -0.15 um to 1.40 um, 0.27 um in from the cell's sides
   * - n-tie ring (nSD, in the NWell)
     - y = 2.00 um to 3.93 um, 0.27 um in from the cell's sides
   * - ring width
     - 0.30 um, one 0.16 um contact with 0.07 um of Activ on each side
   * - LEF class
     - CORE WELLTAP

Two sites cannot hold a 0.30 um ring with a contact on every side, so the cell is three sites wide. The p-tie ring keeps 0.35 um from the NWell (NW.f) and the n-tie ring sits 0.25 um inside it (NW.e).

The kit's pSD band over the p-devices would cover the n-tie ring, so in this cell it is cut back to two 0.31 um stubs at the sides. The stubs merge with a neighbour's band, the kit's cells included, and keep 0.03 um from the n-tie ring (pSD.d1).

The ties are drawn with Magic's nsd and psd types, as in the other leaves, so the GDS carries no nBuLay. The extracted netlist therefore holds no tie devices, and the hand-written schematic has none either. signoff's lvs check does not judge a tap's ties to the wells in the cell itself. Its routed check compares each transistor's body in the routed block, which is not built yet.
