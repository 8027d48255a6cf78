# DAC tails dominated the DAC's noise

The per-device noise bench gave the DAC 20.2 nV/rtHz of the 43.6 nV/rtHz input-referred total at tt. The node-1 tails gave 14.8 nV, the node-2 tails 11.0 and the common-mode sources about 8.

Cause: every tail unit was a bare `nfet_01v8` W=2 L=4 on iref. With the DAC static in .noise, a tail's whole noise current goes into one side of its node, so it reaches the input at i/(2·Gm_in). A unit bench put a unit's drain noise at 1.02 pA/rtHz at 2 MHz and tt, which is 3.5 nV/rtHz at the input for each of the 28 units. The same bench showed that a res_high_po under the unit brings it down to 0.44 pA/rtHz at 0.26 V of drop and to 0.36 pA/rtHz at 0.38 V.

Fix: each tail unit has its own 94 um res_high_po (0.30 V at tt). The gate can no longer be iref itself, so the DAC builds its own: a copy of the common-mode reference feeds a degenerated unit wired as a diode, with a stand-in for the switches in its drain, and the gate reaches the tails through 2 MOhm and 5 pF. The switches are twice as wide (4 and 2 um), so that at ss_cold with the node at 0.675 V (its lowest at 1.5 times the loop's peak) they drop 0.07 and 0.09 V instead of 0.13 and 0.16 V. The node-1 and node-2 tail units then keep 0.11 and 0.10 V above their saturation voltage. The extra 3.2 uA of the reference comes from the dither leg, which is now open when `dith_en` is low instead of dumping its unit into vdd. Outside calibration the DAC draws what it drew before (96.4 uA at tt with iref from the bias block), and during calibration 3.2 uA more.

The noise bench then gave the DAC 10.9, 10.6 and 10.7 nV/rtHz at tt, ss_cold and ff_hot, and the total 40.1, 39.4 and 39.5 nV/rtHz. At tt the node-1 tails give 5.8, the node-2 tails 4.3 and the common-mode sources 8.2 nV. The tone bench read 0.13, 0.19 and 0.06 dB of tone error at tt, ss_cold and ff_hot, and 0.851 mA of supply current at tt.

The common-mode sources are now the larger part, and headroom is what limits them. With 0.15 V across the resistor the source is close to the resistor's own 4kT/R, and at ss_cold with the node at 1.325 V a unit already loses 2.2 % of its current. A unit of twice the width (W=64) with 60 um of resistor lost about as much there (2.6 %), but its noise at 2 MHz stayed at 0.47 pA/rtHz, because its gate capacitance (about 3 pF) bypasses the resistor above about 1 MHz. That change was not kept.

The reference chain leaves a systematic error in the drive. The unit that copies iref has its drain at pgate, which sits 0.23 V below iref at ss_cold and 0.57 V above it at ff_hot, so a bench with an ideal 3.2 uA reference put I1 at -1.6 %, +0.3 % and +1.6 % of nominal at ss_cold, tt and ff_hot (the previous tails read -0.8 %, -0.5 % and -0.8 %). A cascode on that unit, biased from the tail gate, held the spread to -1.7 % to -0.3 %, but it needed a start-up device, and with it the core's operating point at ss_cold failed through gmin and source stepping into a transient operating point. The cascode was removed. The DAC bench prints the drive over nine iref units as `drive_gain`.

Since then the reference chain above has been replaced by iref itself, whose units in the bias block are now the same degenerated unit (doc/notes/full-scale-mismatch.md). The noise bench on the present cells gives the DAC 11.1, 11.0 and 10.7 nV/rtHz at tt, ss_cold and ff_hot.
