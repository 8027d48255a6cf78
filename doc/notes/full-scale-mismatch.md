# Full scale spread over mismatch

Twelve mismatch samples of the gmin bench at ss_cold gave the DAC's I1 drive over 0.96·Gm_in·V_FS from 0.895 to 1.071, a sigma of 4.9 % (design review R16). The nominal ratio also moved with the corner: 0.992, 0.945 and 1.020 at tt, ss_cold and ff_hot.

Cause: three parts, each about as large as the row allows. V_ref was IBIAS·R_ref made from a mirrored copy of IBIAS (the nbias unit, its NMOS copy, the pbias diode and a PMOS copy), and that copy alone spread V_ref by 1.7 % at tt and 2.0 % at ss_cold. The replica's pair (W=8, L=0.5) had about 3.9 mV of offset against 107 mV of V_ref, and its two tails and its PMOS mirrors (W=8, L=2, lvt) added their own mismatch to a difference current of 6.4 uA. Last, iref came from two DAC units, whose mismatch against the DAC's own 18 units we had not counted. Even four of them, with everything else fixed, gave 0.77 % at ss_cold (48 samples). The corner drift came from the pbias copy's loss (bias_pbias_copy) and, once that was gone, from the replica's pair: its high side ran at 0.08 V of drain-source voltage at ss_cold and 0.7 V at ff_hot, against 0.4 to 0.5 V on the low side, which moved the split by up to 2 %.

Fix, in pukres_bias:

| Part | Before | Now |
|---|---|---|
| V_ref | IBIAS copy through R_ref | IBIAS itself through R_ref (nine 22 kΩ units, w=0.69 as the platform's resistor) on top of the nbias unit, 219 mV |
| Replica | one fifth, two tails, W=8 L=0.5 | 3/10 of gmin's currents, one tail at the midpoint like gmin, W=480 L=4 at gmin's current density |
| Difference current | two lvt mirrors W=8 L=2 and a copy | one lvt mirror W=320 L=10 with 0.13 V of degeneration, straight into the iref units |
| iref units | 2 | 6 |

The mirror's drop is kept small so that the high side keeps 0.2 V of drain-source at ss_cold. The ibias pin now sits at about 0.95 to 1.01 V instead of 0.73 to 0.79 V, because IBIAS crosses R_ref. The gmin bench drives the DAC's 18 units, drawn apart, rather than one.

With `signoff sim signoff/pukres.toml gmin --corner tt,ss_cold,ff_hot --samples 12`, the spread is 0.66, 0.78 and 0.58 % at tt, ss_cold and ff_hot against the row's 1 %, and the nominal ratio is 1.000, 0.986 and 1.012. The largest part left is still the six iref units against the DAC's units. Eight units would take about 0.1 % more off, at 16 uA more, which the supply row does not have. The bias block draws 57.7 uA at tt (45.3 before).

## The DAC's own reference chain

Once the degenerated DAC tails (doc/notes/dac-tail-noise.md) were in the core, the gmin bench was changed to drive the DAC cell itself, bit held low and then high, instead of bare units. The spread then read 1.26, 1.69 and 1.29 % at tt, ss_cold and ff_hot (12 samples each), missing the row. Cause: the DAC had built its own degenerated diode from a PMOS copy of a unit on iref, so two more mirrors stood between iref and the tails. Fix: the six iref units in pukres_bias are now the DAC's degenerated unit (W=2 L=4 over 94 um of res_high_po), the DAC's tails hang on iref directly, and the chain is gone. The units' drain sits higher in the bias block than under the DAC's switches, which read 2 % low, so R_ref went from 22 to 22.5 kOhm a unit. `signoff sim signoff/pukres.toml gmin --corner tt,ss_cold,ff_hot --samples 12` then gave a spread of 0.53, 0.61 and 0.53 % and nominal ratios of 1.000, 0.981 and 1.014.
