# Transconductor clipping in the loop

The first budget biased gm1 and gm2 for about 1.6 times a peak of 3.3·I_FS with Gm_in = 250 uS. In the sampled behavioural loop the peak current of either transconductor was about 3.5·I_FS at -6 dBFS, and a tanh limit just above it cost 1.4 dB of tone. Cause: the DAC puts a full-scale square wave into the resonator every clock, so the peak scales with the DAC current, which the full scale ties to Gm_in. It does not depend on Gm1, Gm2, C1 or C2. At 250 uS the four tails alone would have needed close to 0.9 mA, so Gm_in went down to 150 uS and the tails to 280 uA.

## The integrator was wrong

That loop advanced the resonator by explicit Euler at 64 steps a clock, which adds -ω0·h = -0.0245 to 1/Q. Set to Q = 200 it rang up. Fix: model/loop.py now advances the linear part exactly over each sub-step by its matrix exponential, and takes the transconductors' departure from Gm·v as a current held over the sub-step. The ring-down tests in tests/test_model.py hold Q = 25, 200, 1000 and -200 within 0.5 % at 2, 16 and 64 sub-steps a clock.

## The clipping analysis again

Run with the exact loop (`python3 model/loop.py tone`, Q 200, -6 dBFS at 2.000 MHz, peaks over the 512 clocks after 128), the peaks are 413 mV on node 1 and 409 mV on node 2 (differential) and 104 and 103 uA in gm1 and gm2, that is 3.4·I_FS. The Euler loop had given about 105 uA, so the peak and the choice of Gm_in stand.

The transistor loop runs lower. The tone bench at tt (`signoff sim signoff/pukres.toml tone --corner tt`, codes 135 and 21, schematic of the first cut) printed node peaks of 337 and 342 mV over the same window. At 342 mV gm2 delivers 84 uA on its transfer from the resonator bench (chord 245 uS), against 99 uA at the model's 409 mV. At Q 600 the model's node-2 peak falls to 391 mV, so part of the gap is the trimmed Q (code 21 sits close to zero damping) and part is the transistor loop's own weights and delays, which the behavioural model will take from block runs.

## What compression costs

In-band SNDR of the exact loop, Q 400, -6 dBFS at 2.004 MHz, 8,192 clocks after 2,048 (`python3 model/loop.py sndr --q 400`, with `--compress1` and `--compress2` setting where a tanh transfer is down 10 % in incremental Gm):

| gm1 10 % point | gm2 10 % point | SNDR (dB) |
|---|---|---|
| linear | linear | 59.0 |
| linear | 347 mV (first cut, measured) | 48.4 |
| 347 mV | 347 mV | 44.2 |
| linear | 520 mV | 56.6 |
| 520 mV | 520 mV | 53.0 |
| 650 mV | 650 mV | 53.4 |
| 800 mV | 800 mV | 55.8 |
| 1000 mV | 1000 mV | 60.2 |

One tone and 8,192 clocks scatter by about a dB. A tanh has its third-order term at every amplitude, so it is a pessimistic stand-in for a cell linearized by feedback, whose transfer stays straight up to its knee. Either way the transconductors must stay linear well beyond the loop's peak swing, which is why the resonator's cells are rebuilt for at least 1.5 times it.
