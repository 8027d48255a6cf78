# SNDR budget of the resonator's large-signal effects

The sizing loop (model/loop.py) now takes a transfer measured on the transistors in place of a tanh. The resonator bench writes gm1's and gm2's transfers (differential output current against a differential input ramp of -1.0 to 1.0 V) and node 1's own current against its voltage at Q code 31, where the Q pair is strongest. The DAC bench gives the charge that one transition adds over an ideal step (dac_isi_ppm, in units of the drive times one clock), which the loop adds on every edge. `make sndr_budget` runs both benches at tt on the schematic and then the loop (Q 400, -6 dBFS, 8,192 clocks after 2,048) with one effect at a time, at 2.002, 2.004 and 2.006 MHz. The ss_cold and ff_hot columns come from tools/sndr_budget.py on those corners' runs of the two benches. Each cell gives the worst and the best of the three tones in dB.

| Effect | tt | ss_cold | ff_hot |
|---|---|---|---|
| linear | 53.9 to 59.0 | 53.9 to 59.0 | 53.9 to 59.0 |
| gm2 as measured | 48.5 to 52.4 | 47.4 to 52.2 | 49.2 to 50.4 |
| gm1 as measured | 49.7 to 51.9 | 50.6 to 54.2 | 49.9 to 53.8 |
| node 1 at Q code 31 as measured | 50.9 to 55.4 | 52.7 to 57.2 | 51.9 to 58.0 |
| DAC rise against fall | 53.9 to 59.0 (-7 ppm) | 54.1 to 60.0 (-455 ppm) | 53.9 to 61.4 (168 ppm) |
| gm1 and gm2 as measured | 43.8 to 47.6 | 42.2 to 46.3 | 43.1 to 46.3 |
| all of them | 42.3 to 46.1 | 41.7 to 47.3 | 44.5 to 47.3 |

The spread between tones is several dB even for the linear loop, whose worst tone is 2.002 MHz, so a single tone says little about a change of a dB or two. The transistor loop gave 46.1 dB at 2.004 MHz and tt with the resonator and bank extracted (`make sndr`, README), which the loop with the measured effects matches, and gm1 and gm2 are most of the loss. The DAC's unequal edges cost nothing measurable. The Q pair at code 31 is a pessimistic stand-in for the trimmed codes near 10 to 13, where its degeneration is larger.

## Flatness, not the 10 % point

The review asked for a 10 % point of at least 1.5 times the loop's peak swing, 0.65 V. The loop says that the incremental Gm's flatness within the loop's own swing is what counts. With `--shapes` the same script runs both transconductors with synthetic transfers at tt:

| Both transfers | worst | best |
|---|---|---|
| measured, 10 % point moved to 0.44 V (1.25 times wider) | 48.0 | 52.0 |
| measured, 10 % point moved to 0.53 V (1.5 times wider) | 50.4 | 54.4 |
| measured, 10 % point moved to 0.65 V (1.85 times wider) | 55.6 | 59.5 |
| cubic, incremental Gm down 0.5 % at 0.43 V | 55.7 | 58.6 |
| cubic, down 1 % at 0.43 V | 57.7 | 61.7 |
| cubic, down 2 % at 0.43 V | 56.0 | 60.8 |
| cubic, down 4 % at 0.43 V | 51.5 | 56.3 |
| straight to a hard knee at 0.45 or 0.6 V | 53.9 | 59.0 |

A soft compression like the degenerated pair's needs its 10 % point near 0.65 V, as the review asked, because its third-order term acts at every amplitude. A cell whose incremental Gm stays within about 2 % up to the loop's peak of 0.43 V does as well as a linear one, and so does a transfer that is straight up to a hard knee just above the swing, since the nodes never reach it.
