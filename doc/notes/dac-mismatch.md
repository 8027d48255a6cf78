# DAC mismatch figures for the behavioural model

The DAC bench takes iref from the bias block, fed with the platform current as in the core fixtures, and every tail unit and common-mode source is its own instance. Besides the drives it prints `drive_gain` (I1 over nine currents of a DAC unit on iref), `error1_pct` and `error2_pct`. An error is what bit = 1 pulls from the negative side less what bit = 0 pulls from the positive side, over the drive. The tails are steered, so their own mismatch changes the drive but not this difference. What is left is the mismatch between the two sides' common-mode sources, which the loop sees as a differential offset current of error × drive on that node.

`signoff sim signoff/pukres.toml dac --corner CORNER --samples 5` gave:

| Figure | tt nominal | tt, 5 samples | ss_cold, 5 samples | ff_hot, 5 samples |
|---|---|---|---|---|
| i1_ua | 28.88 | 25.94 to 28.78 (σ 1.19) | 22.82 to 25.80 (σ 1.26) | 29.40 to 32.17 (σ 1.16) |
| ratio (I2/I1) | 0.5554 | 0.5543 to 0.5561 (σ 0.00078) | 0.5541 to 0.5561 (σ 0.00083) | 0.5545 to 0.5562 (σ 0.00074) |
| drive_gain | 0.997 | 0.978 to 1.017 (σ 0.014) | 0.959 to 1.004 (σ 0.016) | 0.990 to 1.025 (σ 0.013) |
| error1_pct | 0.000 | -0.21 to 0.11 (σ 0.14) | -0.25 to 0.13 (σ 0.16) | -0.18 to 0.08 (σ 0.12) |
| error2_pct | 0.000 | -0.34 to 0.45 (σ 0.29) | -0.38 to 0.48 (σ 0.33) | -0.31 to 0.44 (σ 0.28) |
| icm1_ua | 0.07 | -0.14 to 0.81 (σ 0.35) | -0.23 to 0.76 (σ 0.36) | -0.07 to 0.90 (σ 0.36) |
| dither_mv | 36.0 | 31.6 to 35.1 (σ 1.6) | 35.7 to 40.3 (σ 2.0) | 29.8 to 32.8 (σ 1.3) |

Five samples give a rough spread only. A DC deck of the bias block and the DAC alone, run outside signoff over 30 seeds at tt, gave σ of 4.8 % for I1, 0.00077 for I2/I1, 0.16 % for error1 and 0.25 % for error2. With the previous undegenerated tails the same deck gave 5.0 %, 0.0026, 0.20 % and 0.26 %. Most of the spread of I1 comes from the gmin replica in the bias block (design review R16). The DAC's own reference chain adds about 1.2 % (σ of drive_gain 1.6 % against 1.1 % before, both including the scale unit's own draw), and the degenerated units bring the spread of I2/I1 down by a factor of three.

For the model, I1 and I2 scale together with iref, the ratio can be taken as 0.5555 with σ 0.0008, and each node gets a constant differential offset current of σ 0.15 % (node 1) and 0.3 % (node 2) of its drive.

The figures above are from the DAC with its own tail reference. That chain was taken out when the full scale's spread was measured through the DAC itself (doc/notes/full-scale-mismatch.md), and the tails now hang on the bias block's iref. `signoff sim signoff/pukres.toml dac --corner tt,ss_cold,ff_hot --samples 5` on the present cells gave, over the five samples at tt, ss_cold and ff_hot: I1 σ 0.22, 0.22 and 0.23 uA, I2/I1 σ 0.0013, 0.0014 and 0.0013, drive_gain σ 0.63, 0.66 and 0.60 %, error1 σ 0.20, 0.24 and 0.17 %, error2 σ 0.04, 0.03 and 0.06 %, and dither 35.4 to 36.2, 41.8 to 42.8 and 32.6 to 33.4 mV.
