# zx_xpt_1 layout

The crosspoint is five sites wide, 2.40 um by 3.78 um (9.07 um2, against 16.33 um2 for sg13g2_einvn_2). Each series pair shares one rectangular active region: the nMOS pair from y = 0.50 um to 1.24 um (w = 0.74 um) and the pMOS pair from y = 2.18 um to 3.30 um (w = 1.12 um). Along each region, from left to right, we have the drain contact of Z, the switch gate, a stretch of shared diffusion, the inverting gate and the source contact strapped to its rail.

| device | gate | gate centre x (um) |
|---|---|---|
| MNS, MPS | EN on the nMOS, EN_B on the pMOS, two stripes in one column | 0.735 |
| MNI, MPI | A, one stripe across both regions | 1.600 |

The gate contacts sit in the gap between the regions. The EN and EN_B pins are Metal1 plates over the nMOS and pMOS pairs, where the shared diffusion carries no contact. The cell draws no Metal2.

## Pins

Every pin covers the listed points with room for a Via1. Points are Metal2 tracks (x = 0.48 k) and Metal1 rows (y = 0.42 k) in the cell's own frame.

| pin | Metal1 (um) | points (x, y) | reached by |
|---|---|---|---|
| A | x 1.775 to 2.065, y 1.515 to 1.845 | (1.92, 1.68) | Via1 from the input track |
| EN | x 0.815 to 1.585, y 0.695 to 1.590 | x 0.96 or 1.44, y 0.84 or 1.26 | jumper from Q |
| EN_B | x 0.815 to 1.585, y 1.830 to 3.090 | x 0.96 or 1.44, y 2.10, 2.52 or 2.94 | jumper from Q_N |
| Z | column at x 0.48 from y 0.57 to 3.23, widened to x 0.335 to 0.625 at y 1.535 to 1.825 | (0.48, 1.68) | Via1 and Via2 stack to the output line on Metal3 track 4 |
| VDD, VSS | rails over the whole width | | abutment |

The input track sits at x = 1.92 (slice::input_track_x), so that both enables are reached on the flip-flop's side of it and Z keeps a track of its own.

## Implants and ties

The rails are tied as in the kit's cells, nSD under VDD and pSD under VSS, one contact per site. The pSD bands that run 0.07 um past both sides are written as the cell's MASKHINTS_PSD property, so the GDS carries exactly the kit's bands.
