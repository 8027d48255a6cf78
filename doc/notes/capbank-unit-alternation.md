# Capacitor bank thermometer units alternating by 0.76 LSB

With the binary bits at the foot of the centre columns, the extracted bank still stepped by 1.63 LSB at the carries into t1, t3 and t5 and by 0.86 LSB at those into t2, t4 and t6. The odd units weighed 64.46 LSB and the even ones 63.70 LSB, which gave a DNL of 0.63 at tt. Mismatch adds almost nothing to this.

Cause: the sides alternate from column to column, so the p side takes the first sub-column in an even column and the second in an odd one. The MIM cell carries its bottom-plate contact strip on m4 along its east edge, and every sub-column's bottom plates face the next sub-column across the gap. In an even column the p bottom plates therefore couple to n2n, about 13 fF, and in an odd one the n bottom plates couple to n2p. The bottom plates of neighbouring units also couple across the gap between columns, about 15 fF, on the n side after each even unit and on the p side after each odd one. The bench drives the bank differentially and reads the current into n2p, which includes half of the p side's capacitance to vss, so these couplings do not cancel between the two sides. Together they made every odd unit heavier. The switch strap that is jogged across to the second sub-column adds capacitance only to vss, and about as much as the straight one does.

Fix: every gap of the thermometer columns carries a vss strip on m4, from just above the plate drops to the top dummy row, where it is tied to the ring. This removes the coupling from a bottom plate to the other side's top plate. The coupling between units is on m3, and an m3 shield must keep 1.2 um from every MIM bottom plate (capm.2b), so the gaps between columns were widened from 1.2 um to 2.8 um to fit a strip in the middle. The bank is 6 % larger.

A shield on vss alone adds to a unit's capacitance with its switch off and pulls the carries into the thermometer units well below one LSB, while a shield tied only to the side's own top plate adds to the unit's weight and pushes them well above. The m3 strip is therefore tied to its side's top plate up to row 15 and to vss above it. The split row sets the level of the thermometer carries.

| Figure at tt, nominal | Before | After |
|---|---|---|
| even units t0, t2, t4, t6 (LSB) | 63.70 | 64.01 |
| odd units t1, t3, t5 (LSB) | 64.46 | 63.97 |
| carries into the thermometer units (LSB) | 0.86 to 1.63 | 0.92 to 0.97 |
| largest step (LSB) | 1.63 | 1.18 |
| smallest step (LSB) | 0.86 | 0.92 |
| bank_dnl | 0.63 | 0.18 |
| capacitance at code 0 (fF) | 1592 | 1831 |

The binary carries are unchanged in fF. The shields add about 0.24 pF of fixed capacitance at node 2, and the mean step is 0.3 % smaller (71.76 fF).
