# Tuning range short of 2.15 MHz at the slowest RC

The locked corners pair high resistors and capacitors with -40 C, where res_high_po's positive temperature coefficient pulls the resistors back, so they never see the slowest RC product. At the crossings of the specification's ranges (`make crossings` configuration, records/crossings.toml), the first cut's bank gave:

| Crossing | Code 0 (MHz) | Code 511 (MHz) |
|---|---|---|
| ss, 1.62 V, 85 C, res and cap high | 2.049 | 0.997 |
| ff, 1.98 V, 85 C, res and cap high | 2.051 | 0.994 |
| ff, 1.98 V, -40 C, res and cap low | 3.698 | 1.840 (from a fit, run stopped early) |

Cause: the centre spreads by 1.80 between the RC extremes at a given code (3.698 against 2.049 at code 0), and the bank spanned a capacitance ratio of only 4.2, because the fixed part of C2 and the node parasitics came to about 159 LSBs.

Fix: the fixed MIM on node 2 went from 10 x 0.91 pF to 10 x 0.80 pF, and the bank unit from 8.1 um to 8.25 um square (68 to 71 fF differential a LSB). The fixed capacitance is now about 138 LSBs at the slow extreme and 146 at the fast one. Runs of the ends and a few transitions at the four RC crossings (tuning bench restricted to codes 0, 1, 2, 190 to 193, 200, 201, 510 and 511):

| Crossing | Code 0 (MHz) | Code 511 (MHz) | Step at code 0 (kHz) |
|---|---|---|---|
| ss, 1.62 V, 85 C, res and cap high | 2.161 | 0.995 | 7.81 |
| ff, 1.98 V, 85 C, res and cap high | 2.163 | 0.992 | 7.90 |
| ss, 1.62 V, -40 C, res and cap low | 3.869 | 1.832 | 13.0 |
| ff, 1.98 V, -40 C, res and cap low | 3.896 | 1.836 | 13.3 |

The margins are thin, as the plan's arithmetic says they must be: a uniform 9-bit bank whose largest in-band step stays under 8 kHz at the slow extreme needs at least 135 LSBs of fixed capacitance, which caps the frequency ratio near 2.19, and the two extremes with the 1.85 to 2.15 MHz window ask for about 2.10. The tuning bench now sweeps 0.8 to 4.5 MHz so that every code is found at both extremes. Any change to the transconductors' transistor share of 1/Gm moves the spread and must be checked at these crossings again.
