# Capacitor bank carry steps in the first layout

The first extracted bank stepped by 1.7 LSB at the carries into the thermometer units and by 2.0 LSB at the carry into b5, where the schematic steps by exactly one LSB. The figures come from the bank alone, driven differentially at 2 MHz at tt, with the codes set as in the tuning bench.

Cause: with its switch off, a bit adds the series of its MIMs and its bottom plate's capacitance to ground, which is about that capacitance alone. At a carry into bit k the step is one LSB plus the off capacitance of all lower bits minus that of bit k, so it is one LSB only while the off capacitance of each bit keeps in proportion to its weight. The first layout placed every binary bit in common centroid: b3 and b2 had rows near the top of the centre columns, their tracks ran the full height of the array, and one switch group per bit was joined to both centre columns by fan lines about 60 um long. That wiring adds a roughly fixed 10 to 15 fF to each bit, which is 0.1 LSB for every bit and adds up at the carries.

Fix: the small bits sit at the foot of the centre columns, b3 in column 7 and b2 to b0 in column 8, next to their own switch groups. b5 and b4 are split between the two columns with a switch group in each, so no fan line crosses the axis. The shortest tracks run nearest the plates. The largest step is now 1.18 LSB (the carry into b4), and the thermometer carries are 1.10 LSB.

| Carry | First layout (LSB) | Now (LSB) |
|---|---|---|
| into b4 (15 to 16) | 1.26 | 1.18 |
| into b5 (31 to 32) | 1.97 | 1.06 |
| into a thermometer unit (63 to 64) | 1.68 | 1.10 |

The common centroid of b3 to b0 is given up in height. A gradient of 0.1 % per 100 um would move b3 by less than 0.01 LSB, which is far below the wiring effect.
