# SNDR budget of the resonator's large-signal effects

The sizing loop (model/loop.py) takes transfers measured on the transistors in place of a tanh. The resonator bench writes gm1's and gm2's transfers (differential output current against a differential input ramp of -1.0 to 1.0 V) and the current that node 1's own devices sink against its voltage at Q code 16, near the trimmed codes, which holds the Q pair's compression. The DAC bench gives the charge that one transition adds over an ideal step (dac_isi_ppm, in units of the drive times one clock: -7, -455 and 168 ppm at tt, ss_cold and ff_hot), which the loop adds on every edge. `make sndr_budget` runs both benches at tt on the schematic and then the loop (Q 400, -6 dBFS, 8,192 clocks after 2,048) with one effect at a time, at 2.002, 2.004 and 2.006 MHz. The other corners come from tools/sndr_budget.py on those corners' runs of the two benches. Each cell gives the worst and the best of the three tones in dB.

With the class-A transconductors (the resonator cell of commit 8769ae8, run with this bench):

| Effect | tt | ss_cold | ff_hot |
|---|---|---|---|
| linear | 53.9 to 59.0 | 53.9 to 59.0 | 53.9 to 59.0 |
| gm2 as measured | 48.5 to 52.5 | 47.4 to 52.2 | 49.2 to 50.4 |
| gm1 as measured | 49.7 to 51.9 | 50.6 to 54.2 | 49.9 to 53.8 |
| node 1 at Q code 16 as measured | 54.4 to 60.7 | 53.2 to 59.1 | 55.1 to 59.3 |
| DAC rise against fall | 53.9 to 59.0 | 54.1 to 60.0 | 53.9 to 61.4 |
| gm1 and gm2 as measured | 43.8 to 47.6 | 42.6 to 46.3 | 43.1 to 46.3 |
| all of them | 44.2 to 46.4 | 43.4 to 50.2 | 44.5 to 47.4 |

The spread between tones is several dB even for the linear loop, whose worst tone is 2.002 MHz, so a single tone says little about a change of a dB or two. The transistor loop gave 46.1 dB at 2.004 MHz and tt with the resonator and bank extracted (`make sndr`, README), which the loop with the measured effects matches, and gm1 and gm2 are nearly all of the loss. The DAC's unequal edges and the Q pair cost nothing that the tones can resolve.

With the adaptive tails as resized (resonator-linear-range.md), from the resonator bench on commit ad8f71c:

| Effect | tt | ss_cold | ff_hot |
|---|---|---|---|
| linear | 53.9 to 59.0 | 53.9 to 59.0 | 53.9 to 59.0 |
| gm2 as measured | 56.2 to 60.2 | 54.1 to 59.8 | 55.0 to 60.1 |
| gm1 as measured | 57.4 to 59.5 | 56.9 to 59.5 | 54.1 to 61.5 |
| node 1 at Q code 16 as measured | 53.0 to 57.8 | 53.5 to 59.4 | 53.5 to 58.5 |
| DAC rise against fall | 53.9 to 59.0 | 54.1 to 60.0 | 53.9 to 61.4 |
| gm1 and gm2 as measured | 56.1 to 58.7 | 53.5 to 55.5 | 56.7 to 60.8 |
| all of them | 53.6 to 56.5 | 52.2 to 53.9 | 56.3 to 57.1 |

The measured transconductors now cost the loop about what the tones scatter by. The Q pair at code 16 is the largest effect left at tt.

## Flatness, not the 10 % point

The review asked for a 10 % point of at least 1.5 times the loop's peak swing, 0.65 V. The loop says that the incremental Gm's flatness within the loop's own swing is what counts. With `--shapes` the same script runs both transconductors with synthetic transfers, the first three made from the first cut's tt transfers (commit 57aa1ad):

| Both transfers | worst | best |
|---|---|---|
| first cut, 10 % point moved to 0.44 V (1.25 times wider) | 48.0 | 52.0 |
| first cut, 10 % point moved to 0.53 V (1.5 times wider) | 50.4 | 54.4 |
| first cut, 10 % point moved to 0.65 V (1.85 times wider) | 55.6 | 59.5 |
| cubic, incremental Gm down 0.5 % at 0.43 V | 55.7 | 58.6 |
| cubic, down 1 % at 0.43 V | 57.7 | 61.7 |
| cubic, down 2 % at 0.43 V | 56.0 | 60.8 |
| cubic, down 4 % at 0.43 V | 51.5 | 56.3 |
| straight to a hard knee at 0.45 or 0.6 V | 53.9 | 59.0 |

A soft compression like the degenerated pair's needs its 10 % point near 0.65 V, as the review asked, because its third-order term acts at every amplitude. A cell whose incremental Gm stays within about 2 % up to the loop's peak of 0.43 V does as well as a linear one, and so does a transfer that is straight up to a hard knee just above the swing, since the nodes never reach it.

## With the transfers at 2 MHz on the drawn resonator

The tables above took gm1's and gm2's transfers from the resonator bench's slow ramp on the schematic, which missed the adaptive tails' loss of linearity at 2 MHz on the extraction (doc/notes/adaptive-tail-extracted-speed.md). `make sndr_budget` now takes them from `resonator_range` on the drawn resonator at tt, and the loop's SNDR is read by the window-weighted method of doc/blocks.md, which reads the linear loop about 2 to 4 dB higher than the former one (`make sndr_budget` on commit 8fec1ca, resonator of commit 322db10):

| Effect | worst SNDR (dB) | best SNDR (dB) |
|---|---|---|
| linear | 57.9 | 61.0 |
| gm2 as measured | 47.2 | 51.9 |
| gm1 as measured | 52.0 | 54.5 |
| node 1 at Q code 16 as measured | 55.1 | 59.0 |
| DAC rise against fall (-7.4 ppm) | 57.9 | 61.0 |
| gm1 and gm2 as measured | 44.2 | 49.0 |
| all of them | 43.5 | 51.0 |

On the drawn resonator gm1 and gm2 again cost the loop 9 to 14 dB, about what the class-A pairs cost on the schematic.
