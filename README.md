# pukres

pukres is a continuous-time bandpass sigma-delta modulator on SKY130 for the sensor platform's inductive and capacitive position sensors. It digitizes a 2 MHz carrier over 20 kHz with an 8 MHz clock (fs/4), from 1.62 to 1.98 V and -40 to 85 C. A differential transconductor turns the sensor voltage into current, a gm-C resonator at fs/4 integrates the difference between that current and the feedback DAC's, and a clocked comparator quantizes resonator node 2 once per clock. The one-bit stream returns through a half-clock-delayed NRZ current DAC into both resonator nodes, so the noise transfer function has its zero pair at fs/4. The resonator's capacitor and Q codes are trimmed so that the notch sits on 2 MHz.

Every block is transistors and the loop converts at every locked corner. The resonator is drawn (layout/pukres_resonator.tcl), and the modulator's benches simulate its extraction; the capacitor bank's layout, the calibration logic and the behavioural model are not in yet (see [Open items](#open-items)).

```
            +------+  i1  +-------------------- resonator ---------------------+
 inp/inn -->| gmin |----->| node1 (C1) --gm1--> node2 (C2 + capbank) --+--------|--||--> preamp -> StrongARM -> SR -> FF(fall) --+--> bit
 (1k src)   +------+      |   ^    ^---------- -gm2 -----------------+ |        | DC block   ^ dither   (clk rise)                  |
                          | Q-enh+R(q)       CMFB x2           cap_t,cap_b     |            |                                      |
                          +----^----------------------------------^-----------+            |                                      |
                               |  I1                               |  I2                    | dither leg                           |
                               +------------ dac (NRZ, starts T/2 after the sample) --------+<------------------------------------+
 ibias --> bias (mirrors, gmin replica for the DAC reference)
```

## Results

The figures below are from the schematic with estimated wire loads, before the resonator was drawn. The rows on this version, with the resonator extracted, are in signoff/pending where they miss (q_reach and q_step, from wiring capacitance across the Q bits), and the rest held in a `signoff run` of this version: tone -0.23, -0.51 and 0.11 dB, tune_step 4.42, 6.62 and 2.81 kHz, noise 36.2, 35.7 and 35.3 nV/rtHz at tt, ss_cold and ff_hot. The row figures come from `signoff sim signoff/pukres.toml BENCH --corner tt,ss_cold,ff_hot` runs of this version's cells (tone, noise, tuning, qtune with its 3 samples, cmfb), and from `signoff sim signoff/pukres.toml gmin --corner tt,ss_cold,ff_hot --samples 12` for the project's own full-scale row. CI's `signoff run` runs the same benches; its last line is `SIGNOFF OPEN` because every row that is not met stands in the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| tone_tt: -6.02 dBFS 2.000 MHz tone, error (dB) | within ±1 | -0.03 | | | met, schematic |
| tone: the same at every corner (dB) | within ±1 | -0.03 | -0.30 | 0.21 | met, schematic |
| supply_current (mA) | at most 0.9 at tt | 0.862 | | | met, schematic |
| tune_top: centre at code 0 (MHz) | at least 2.15 | 2.871 | 2.376 | 3.560 | met, schematic |
| tune_bottom: centre at code 511 (MHz) | at most 1.85 | 1.329 | 1.087 | 1.671 | met, schematic |
| tune_step: largest step within 1.85 to 2.15 MHz (kHz) | at most 8 | 4.29 | 6.48 | 2.70 | met, schematic |
| q_reach: highest damped Q | at least 200 | 1742 | 655 | 382 | met, schematic |
| q_step: largest 1/Q step, worst of 3 mismatch samples | at most 0.005 | 0.00343 | 0.00288 | 0.00420 | met, schematic |
| cmfb_margin: worse CMFB phase margin (deg) | at least 45 | 95.6 | 94.0 | 96.1 | met, schematic |
| noise: input-referred at 2 MHz (nV/rtHz, from .noise) | at most 30 | 35.6 | 35.0 | 34.8 | missed after three attempts, pending |
| dac_full_scale_spread (the project's own): sigma/mean of the DAC drive over 0.96·Gm_in·V_FS, 12 samples | at most 0.01 | 0.0056 | 0.0061 | 0.0053 | met, schematic |
| agreement, sndr, cal_time, cal_loss | | | | | pending: no model yet |
| logic_bench, logic_reset, flow rows | | | | | pending: no calibration logic yet |

The tone bench picks its own codes at each corner by a trim search over AC runs: the capacitor code nearest 2 MHz and the first damped Q code at least 0.0015 in 1/Q from the fitted zero (148 and 14 at tt, 56 and 21 at ss_cold, 313 and 11 at ff_hot). The supply current is 0.758 mA at ss_cold and 0.988 mA at ff_hot, where the row does not apply. The noise figure is an estimate from .noise with the loop open and the DAC static, since ngspice has no periodic noise analysis (doc/notes/noise-third-attempt.md says what it leaves out). The spectrum `doc/plots/tone_tt.png` is that tt tone run's bit stream, drawn by `tools/spectrum.py` as `make tone` does.

![Bit-stream spectrum of the tone run at tt](doc/plots/tone_tt.png)

The noise row is missed by about 19 % after three recorded attempts. The third attempt took it from 43.6 to 35.6 nV/rtHz at tt with a midpoint tail in gmin, degenerated DAC tails and quieter resonator injectors and bias filters. What is left is mostly the resonator's degeneration resistors and loads, which alone come to 31 nV/rtHz with gmin's own resistor, pair and loads, so the row is out of reach of this architecture within the supply-current row and 1.62 V (doc/notes/noise-third-attempt.md).

### Block benches

Each figure comes from `signoff sim signoff/pukres.toml BENCH --corner CORNER` on the schematic with estimated wire loads (no layout, no extraction, no mismatch).

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator | decision delay after the rising edge (ns) | 0.095 | 0.126 | 0.079 |
| comparator | supply current at 8 MHz (uA) | 11.6 | 7.8 | 16.3 |
| comparator | every bit of the test sequence right | yes | yes | yes |
| dac | node-1 drive I1, iref from the bias block (uA) | 28.80 | 26.57 | 31.79 |
| dac | I2/I1 (loop weights 0.25/0.45 = 0.556) | 0.5554 | 0.5553 | 0.5555 |
| dac | common-mode current left on node 1 (uA) | 0.05 | -0.19 | 0.32 |
| dac | settled to 1 % after the falling edge (ns) | 0.82 | 1.04 | 0.62 |
| dac | dither referred to node 2 (mV) | 36.0 | 42.5 | 33.1 |
| dac | the DAC's own supply current (uA) | 92.9 | 85.3 | 102.9 |
| gmin | Gm_in, small signal (uS) | 150.1 | 141.0 | 163.3 |
| gmin | chord Gm at 200 mV peak differential (uS) | 144.8 | 136.4 | 157.4 |
| gmin | DAC I1 drive over 0.96·Gm_in·V_FS (1 is exact full scale) | 1.000 | 0.981 | 1.014 |
| resonator | gm1 and gm2 small-signal Gm (uS) | 250.9 | 231.5 | 277.3 |
| resonator | input at which gm1's and gm2's incremental Gm is down 10 % (mV differential) | 350 | 339 | 355 |
| resonator | node-1 conductance at Q code 31 (uS) | -19.6 | -18.6 | -20.8 |
| resonator | node 1 / node 2 common mode (V) | 1.012 / 0.976 | 0.999 / 0.980 | 1.027 / 0.971 |
| resonator | the resonator's own supply current (uA) | 592 | 514 | 683 |
| tone | node-1 / node-2 peak at -6 dBFS (mV differential) | 355 / 366 | 308 / 366 | 448 / 373 |

gm1 and gm2 stay within 10 % of their small-signal Gm only to 0.34 to 0.36 V, against the 0.65 V that 1.5 times the loop's peak swing asks (design review R19). A degenerated pair on a tail is class A, and within the supply-current row its 10 % point comes at about two thirds of its tail current. A complementary stage that reuses the current does not fit 1.62 V (doc/notes/resonator-linear-range.md). This stays open in signoff/pending.

### Mismatch, supply and temperature

These runs are records outside CI, each with fixed seeds, on the schematic.

| What | Command | Result |
|---|---|---|
| Comparator offset and hysteresis referred to node 2, 5 samples | `make comparator_offset` | offset sigma 6.1, 4.8 and 7.2 mV at tt, ss_cold and ff_hot (largest 11.6 mV), hysteresis sigma 2.3, 2.0 and 1.4 mV, against a calibration dither of 33 to 43 mV |
| DAC, 5 samples | `signoff sim signoff/pukres.toml dac --corner tt,ss_cold,ff_hot --samples 5` | I2/I1 sigma 0.0013 to 0.0014, node-1 differential error sigma 0.17 to 0.24 %, node-2 0.03 to 0.06 %, dither 32.6 to 42.8 mV (doc/notes/dac-mismatch.md) |
| Full scale, 12 samples | row dac_full_scale_spread | sigma/mean 0.56, 0.61 and 0.53 % |
| Bank, 3 samples at tt | `signoff sim signoff/pukres.toml tuning --corner tt --samples 3` | step at a thermometer transition within 0.6 to 1.1 % of the eight steps around it (`msb_step_error_max`) |
| Resonator at ss_cold, 5 samples | `signoff sim signoff/pukres.toml resonator --corner ss_cold --samples 5` | node-1 common mode 0.955 to 1.033 V, node-2 0.945 to 1.009 V; injectors 12 to 20 uA a side with 40 to 63 % of their loop's tail on the control side, well inside their range |
| Q against supply at tt | `signoff sim signoff/pukres.toml qtune --corner tt --at vdd=1.7,1.8,1.9 --samples 0` | fitted zero-damping code 16.3, 15.4 and 15.0 at 1.7, 1.8 and 1.9 V (the first cut's triode units moved about 2.4 codes per 100 mV); code 14, picked at 1.8 V, stays damped at both ends |
| Q against temperature at tt | `signoff sim signoff/pukres.toml qtune --corner tt --at temp=-3,27,57 --samples 0` | zero-damping code 14.6, 15.4 and 16.5 at -3, 27 and 57 C; code 14 stays damped at both ends |

### Crossings of the specification's ranges

`make crossings` runs each block's bench and the tuning, Q and tone benches at six crossings that the locked corners do not reach (records/crossings.toml), and writes doc/crossings.md, generated by tools/crossings.py from those runs. Every row that a bench judges holds there except noise, which is missed at every corner anyway and reads 25.7 to 48.6 nV/rtHz over the crossings (48.6 with res and cap high at 85 C, where Gm_in falls to 123 uS). The margins that are thin:

| Row | Worst crossing | Figure | Limit |
|---|---|---|---|
| tune_top | ff, 1.98 V, 85 C, res and cap high | 2.163 MHz | at least 2.15 |
| tune_step | ff, 1.98 V, 85 C, res and cap high | 7.85 kHz | at most 8 |
| tune_bottom | ss and ff, -40 C, res and cap low | 1.837 MHz (tuning_ends deck) | at most 1.85 |
| q_step | ss, 1.62 V, -40 C, res and cap low | 0.0048 (worst of 3 samples) | at most 0.005 |
| tone | ff, 1.98 V, 85 C, res and cap high | -0.86 dB | within ±1 |

At -40 C with res and cap low the full 512-code tuning sweep did not finish within signoff's 30 minutes, because every code needs gmin stepping to its operating point there, so both ends come from the tuning_ends deck (codes 0, 1, 2, 190 to 193, 200, 201, 510 and 511). The comparator, DAC, gmin, resonator, CMFB and tuning runs there were made before the Q units were made 1.35 times stronger, which touches only the resonator bench's Q-code-31 figures among them. Two design failures came out of the crossings and were mended before this version: the tuning range at the RC extremes (doc/notes/tuning-rc-extremes.md) and the Q range at the slowest RC (doc/notes/q-range-rc-extremes.md).

### Transistor SNDR

`make sndr` (records/pukres_records.toml, tools/sndr_bench.py) runs the transistor loop at tt with -6 dBFS at 2.004 MHz for 4,096 clocks after 2,048, at the codes of the trim search, and sums the in-band residual after fitting and removing the tone. The specification judges SNDR on the model, so this is a check that the transistors do not fall short unseen. They do: both runs are below the row's 54 dB, and this version reads 3.6 dB lower than the first cut. One tone over 4,096 clocks scatters by about a dB, and the runs differ in their Q code and node swing (363 against 342 mV on node 2), close to where gm1 and gm2 compress (350 mV), so we take the transconductors' compression (R19) as the likely cause. It has not been isolated, and the gap stands in signoff/pending as transistor_sndr.

| Version | Codes | In-band SNDR (dB) |
|---|---|---|
| First cut (before the changes of this version) | 135, 21 | 50.8 |
| This version before the Q units were made 1.35 times stronger (commit 712f970) | 148, 19 | 47.2 |

### Runs that cover design-review findings

- Idle runs (`signoff sim signoff/pukres.toml idle --corner tt,ss_cold,ff_hot`, input at rest, Q code 0, the capacitor code nearest 2 MHz): over 256 clocks after 128 of settling the bit stream toggles 46, 42 and 46 times with the dither on and 47, 62 and 26 times with it off at tt, ss_cold and ff_hot, and the fs/4 amplitude of the Hann-windowed stream is 0.0031, 0.0031 and 0.0024 of full scale with the dither on. The stream neither sticks (R1) nor locks into alternating bits (case C1) at these corners.
- Operating point at ss_cold (`make op`, 212 analog transistors of the core): 117 strong-inversion devices are saturated, the smallest margins being 110 mV (gm2's tail) and 113 mV (gmin's tail units), and 14 weak-inversion devices are saturated. The only devices in triode are two NMOS of the SR latch, which the AC operating point leaves balanced at mid-rail because the clock is held low there, and 79 switches and unused bits are off. `op_report.txt` in the run folder lists each device.

## Running it

pukres needs the SKY130 PDK under `$PDK_ROOT`, ngspice, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool, which must be on the PATH. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands run the main job (the transistor tone run at tt, which prints the recovered amplitude and writes `doc/plots/tone_tt.png`) and pass the tests:

```
python3 -m pip install -r requirements.txt && make tone
make test
```

`make tone` ends with exit 0 and its plot whenever the transistor run has printed its figures, although `signoff sim` itself exits non-zero while the agreement row has no model to compare with. It fails when the run fails. A shortened run of the same target is one of the tests.

`make test` is what CI runs (`.ci/run`): the pytest tests of the measurement code, the sizing loop and the main job, the pending list, and `signoff run signoff/pukres.toml` over every corner. One bench at one corner is `make BENCH CORNER=tt` or `signoff sim signoff/pukres.toml BENCH --corner tt`, for the benches tuning, qtune, noise, cmfb, tone, idle, gmin, comparator, dac, resonator and op. Records too long for CI are `make sndr` (about an hour), `make comparator_offset` and `make crossings` (about an hour on 8 cores), in configurations under records/ that include signoff/pukres.toml.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `pukres_core.spice`, the analog top |
| `benches/` | ngspice decks and the two core fixtures (`core_ac.inc`, `core_tran.inc`) |
| `pukres/` | measurement code (fs/4 demodulation, resonance fit, step and Q figures), ngspice runner, trim search |
| `tools/` | command benches and post scripts that signoff runs, the crossings table |
| `model/` | the sizing loop (`loop.py`), sampled exactly, used for clipping and SNDR budgets |
| `records/` | configurations for the long records: transistor SNDR, comparator offset, crossings |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `pukres.toml`, the locked limits, and `pending` |
| `doc/` | block interfaces, design review, crossings record, design-failure notes, plots |

## Open items

`signoff/pending` lists every row of the specification that is not met and every part that is not built, with its reason. CI prints it before the sign-off run.
