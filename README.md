# pukres

pukres is a continuous-time bandpass sigma-delta modulator on SKY130 for the sensor platform's inductive and capacitive position sensors. It digitizes a 2 MHz carrier over 20 kHz with an 8 MHz clock (fs/4), from 1.62 to 1.98 V and -40 to 85 C. A differential transconductor turns the sensor voltage into current, a gm-C resonator at fs/4 integrates the difference between that current and the feedback DAC's, and a clocked comparator quantizes resonator node 2 once per clock. The one-bit stream returns through a half-clock-delayed NRZ current DAC into both resonator nodes, so the noise transfer function has its zero pair at fs/4. The resonator's capacitor and Q codes are trimmed so that the notch sits on 2 MHz.

Every block is transistors and the loop converts at every locked corner. The resonator and the capacitor bank are drawn by Magic scripts (layout/), and every bench of the modulator simulates their extraction. The calibration logic and the behavioural model are not built yet (see [Open items](#open-items)).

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

The figures of this version come from `signoff run signoff/pukres.toml` on commit ceaf61d (the squarer's adaptive tails) with the resonator and the bank extracted (Magic, capacitance only, parallel fingers merged as described under [Layout](#layout)) and the other blocks on their schematics with estimated wire loads. The schematic column is CI's run of the previous version (commit 56f8e7f), where every block was a schematic, except for cmfb_margin, whose two columns come from this version's runs named below the table. Every figure is taken with IBIAS made as doc/blocks.md (Bias nets) requires of the platform, here 1.2 V across a res_high_po (W=0.69, L=254) of the same corner, mirrored into ibias. CI's `signoff run` runs the same benches; its last line is `SIGNOFF OPEN` because every row that is not met stands in the pending list. The tone rows (tone_tt, tone and supply_current) and the trim codes below come from CI's run of commit 629e521 (same circuit), because on commit ceaf61d the three tone runs ran out of the bench's 25 minutes beside two long SNDR runs (doc/notes/tone-run-time.md); before the squarer they read -0.17, -0.50 and 0.09 dB and 0.857 mA.

| Row | Limit | tt | ss_cold | ff_hot | Schematic (tt, ss_cold, ff_hot) | Status |
|---|---|---|---|---|---|---|
| tone_tt: -6.02 dBFS 2.000 MHz tone, error (dB) | within ±1 | +0.18 | | | -0.03 | met, extracted |
| tone: the same at every corner (dB) | within ±1 | +0.18 | +0.01 | +0.33 | -0.03, -0.30, 0.21 | met, extracted |
| supply_current (mA) | at most 0.9 at tt | 0.858 | | | 0.862 | met, extracted |
| tune_top: centre at code 0 (MHz) | at least 2.15 | 2.660 | 2.221 | 3.262 | 2.871, 2.376, 3.560 | met, extracted |
| tune_bottom: centre at code 511 (MHz) | at most 1.85 | 1.251 | 1.029 | 1.560 | 1.329, 1.087, 1.671 | met, extracted |
| tune_step: largest step within 1.85 to 2.15 MHz (kHz) | at most 8 | 5.59 | 7.84 | 3.54 | 4.29, 6.48, 2.70 | met, extracted |
| q_reach: highest damped Q | at least 200 | 658 | 2909 | 926 | 1742, 655, 382 | met, extracted |
| q_step: largest 1/Q step, worst of 3 mismatch samples | at most 0.005 | 0.00325 | 0.00277 | 0.00393 | 0.00343, 0.00288, 0.00420 | met, extracted |
| cmfb_margin: worse CMFB phase margin (deg) | at least 45 | 52.5 | 55.4 | 48.4 | 82.7, 82.0, 81.3 (this version) | met, extracted |
| noise: input-referred at 2 MHz (nV/rtHz, from .noise) | at most 30 | 36.4 | 36.1 | 35.5 | 35.6, 35.0, 34.8 | missed after three attempts, pending |
| dac_full_scale (the project's own): DAC drive over 0.96·Gm_in·V_FS | 0.95 to 1.05 | 1.000 | 0.981 | 1.014 | 1.000, 0.981, 1.014 | met (blocks on schematic) |
| dac_full_scale_spread (the project's own): its sigma/mean over 12 samples at tt | at most 0.01 | 0.0056 | | | 0.0056 | met (blocks on schematic) |
| agreement, sndr, cal_time, cal_loss | | | | | | pending: no model yet |
| logic_bench, logic_reset, flow rows | | | | | | pending: no calibration logic yet |

The extraction costs the tuning range about 9 % at the top, because the bank's top-plate wiring adds 1.5 pF to node 2 at code 0 and the resonator's wiring adds about 1.1 pF to C1 as seen at the centre (20.75 against 19.72 pF in resonator_q at tt), and the larger bank unit (5 % more capacitance a unit, as Magic counts the MIM's own overlap) widens the steps. The Q steps needed the Q array to be redrawn (doc/notes/resonator-q-code-coupling.md), and the bank's thermometer units to be shielded (doc/notes/capbank-unit-alternation.md). The worse CMFB loop is node 2's with the bank off. With the wiring capacitance its unity-gain frequency falls from about 8 MHz to 2.0 to 2.2 MHz and its margin from 81.3 to 82.7 degrees to 48.4 to 55.4, and its phase rises through 180 degrees while its gain is still well above unity, as that of a loop with right-half-plane poles of its own does, so its locus cuts the real axis once left of -1 below the crossing (`left_cuts2_bank0 = 1`). Node 1's loop reads 61.2 to 69.8 degrees and node 2's with the bank on 89.4 to 89.7. Each margin is the angle between the locus and -1 at the unity-gain crossing (doc/notes/cmfb-margin-reading.md). The cmfb_margin figures come from `signoff sim signoff/pukres.toml cmfb --corner tt,ss_cold,ff_hot` on commit e0ed298, and the schematic's from the same with `--schematic`.

The tone bench picks its own codes at each corner by a trim search over AC runs: the capacitor code nearest 2 MHz and the first damped Q code at least 0.0015 in 1/Q from the fitted zero (112 and 17 at tt, 32 and 24 at ss_cold, 251 and 12 at ff_hot). The supply current is 0.753 mA at ss_cold and 0.985 mA at ff_hot, where the row does not apply. The noise figure is an estimate from .noise with the loop open and the DAC static, since ngspice has no periodic noise analysis (doc/notes/noise-third-attempt.md says what it leaves out). The spectrum `doc/plots/tone_tt.png` is the bit stream of `make tone`'s own run at tt, drawn by `tools/spectrum.py`, on commit 2ef96e3.

![Bit-stream spectrum of the tone run at tt](doc/plots/tone_tt.png)

The noise row is missed by about 22 % after three recorded attempts. The third attempt took it from 43.6 to 35.6 nV/rtHz at tt on the schematic with a midpoint tail in gmin, degenerated DAC tails and quieter resonator injectors and bias filters, the extraction added 0.6 (36.2), the former adaptive tails about 0.1 more (36.3), and this version's squarer leaves it at 36.4. What is left is mostly the resonator's degeneration resistors and loads, which alone come to 31 nV/rtHz with gmin's own resistor, pair and loads, so the row is out of reach of this architecture within the supply-current row and 1.62 V (doc/notes/noise-third-attempt.md).

### Block benches

Each figure comes from `signoff sim signoff/pukres.toml BENCH --corner CORNER` with no mismatch. The comparator, DAC and gmin figures were run on the previous version, whose cells these are. The resonator bench runs on the resonator's schematic (`make resonator` adds `--schematic`), because it probes devices by their schematic names. The bank and resonator_q benches belong to the drawn blocks' own configurations and run on their extraction (`make bank`, `make resonator_q`), and the tone row's node peaks come from this version's signoff run. The resonator_q figures are the three mismatch samples of the resonator's own signoff run on commit ceaf61d.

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
| resonator | gm1 and gm2 small-signal Gm (uS) | 246.7 | 228.1 | 272.3 |
| resonator | input at which gm1's and gm2's incremental Gm is down 10 %, slow ramp on the schematic (mV differential) | 726 | 667 | 747 |
| resonator | node-1 conductance at Q code 31 (uS) | -19.8 | -18.8 | -20.6 |
| resonator | node 1 / node 2 common mode (V) | 1.055 / 1.013 | 1.025 / 1.004 | 1.089 / 1.028 |
| resonator | the resonator's own supply current at rest (uA) | 577 | 501 | 669 |
| tone | node-1 / node-2 peak at -6 dBFS (mV differential, CI run of commit 629e521) | 351 / 369 | 309 / 374 | 465 / 412 |
| bank | differential capacitance at code 0 / code 511 (pF) | 1.83 / 38.50 | 1.86 / 43.56 | 1.80 / 33.81 |
| bank | mean step (fF differential) | 71.8 | 81.6 | 62.6 |
| bank | largest step off the mean step (LSB, row bank_dnl) | 0.18 | 0.16 | 0.21 |
| resonator_q | centre of the resonator alone, node 2 loaded with 10.9 pF, 3 samples (MHz) | 1.963 to 1.979 | 1.651 to 1.664 | 2.377 to 2.397 |
| resonator_q | C1 as seen at the centre, with wiring and the squarer's coupling, 3 samples (pF) | 20.30 to 20.37 | 22.62 to 22.75 | 18.12 to 18.13 |
| resonator_q | zero-damping Q code of the resonator alone, 3 samples (row q_zero_code) | 10.5 to 11.1 | 12.5 to 13.4 | 9.8 to 10.2 |
| resonator_hd | gm1's and gm2's third harmonic at 2 MHz, 0.43 V peak differential, the worse of the two, extracted (%, row hd3_2mhz) | 0.099 | 0.177 | 0.165 |
| resonator_hd | the same on the schematic, whose squarer is trimmed for the extraction (%) | 0.33 | 0.42 | 0.18 |
| resonator_hd | fundamental at 0.43 V against the small-signal Gm, extracted (%) | +0.31 | +0.86 | -0.25 |
| resonator_range | input at which the incremental Gm at 2 MHz is down 10 %, the worse of gm1 and gm2, extracted (mV differential) | 655 | 660 | |

gm1 and gm2 have adaptive tails, which add tail current at the midpoint as the input grows, so that the falling side of each pair never starves. On this version they come from a squarer that is AC-coupled to the transconductor's input and blind to its common mode: two degenerated PMOS sides and a wider device C on the input's common mode share a source node fed by a fixed 20 uA, and the sides' sum, which grows as C gives up its share, feeds a diode whose 24 copies form 120 uA of the 250 uA tail (doc/notes/resonator-linear-range.md, sixth attempt). The former adaptive tails worked on the schematic only: on the drawn resonator their rectifier nodes drove 230 to 270 fF of wiring through a 46 kOhm diode, so at 2 MHz the extra current lagged the swing and the third harmonic at 0.43 V was 1.64 to 1.90 %, about what class-A pairs give (design review R21, doc/notes/adaptive-tail-extracted-speed.md). The squarer has no starved node, and its gate wiring costs only a few percent of coupling, which its source resistors were trimmed for on the extraction; the drawn resonator now reads 0.099 to 0.177 % nominal and at most 0.227 % over three mismatch samples a corner (row hd3_2mhz, at most 0.25 %). The correction still moves with temperature, +0.86 % of compression at ss_cold against -0.25 % at ff_hot, because the sides' weak-inversion 1/gm follows kT/q. The squarer's coupling caps load each node with about 1.6 pF, and C1 and C2's fixed part are that much smaller, which keeps the tuning range where it was. The resonator_hd figures come from `signoff sim signoff/pukres_resonator.toml resonator_hd --corner CORNER --samples 0` with and without `--schematic`, the resonator_range figures from `signoff sim records/resonator_records.toml resonator_range --corner tt,ss_cold --samples 0`, both on commit ceaf61d; the resonator bench's figures from `make resonator` at each corner on commit ad8f71c, before the squarer.

### Mismatch, supply and temperature

These runs are records outside CI, each with fixed seeds, on the schematic unless they say otherwise. The resonator rows and the Q-against-supply row were run on this version, the others on the class-A resonator before its adaptive tails.

| What | Command | Result |
|---|---|---|
| Comparator offset and hysteresis referred to node 2, 5 samples | `make comparator_offset` | offset sigma 6.1, 4.8 and 7.2 mV at tt, ss_cold and ff_hot (largest 11.6 mV), hysteresis sigma 2.3, 2.0 and 1.4 mV, against a calibration dither of 33 to 43 mV |
| DAC, 5 samples | `signoff sim signoff/pukres.toml dac --corner tt,ss_cold,ff_hot --samples 5` | I2/I1 sigma 0.0013 to 0.0014, node-1 differential error sigma 0.17 to 0.24 %, node-2 0.03 to 0.06 %, dither 32.6 to 42.8 mV (doc/notes/dac-mismatch.md) |
| Full scale, 12 samples | row dac_full_scale_spread | sigma/mean 0.56, 0.61 and 0.53 % |
| Bank, 3 samples at tt | `signoff sim signoff/pukres.toml tuning --corner tt --samples 3` | step at a thermometer transition within 0.6 to 1.1 % of the eight steps around it (`msb_step_error_max`) |
| Resonator at ss_cold, 5 samples | `signoff sim signoff/pukres.toml resonator --corner ss_cold --samples 5 --schematic`, commit 2ef96e3 | node-1 common mode 1.001 to 1.064 V, node-2 0.939 to 1.058 V; injectors 10 to 17 uA a side with 33 to 57 % of their loop's tail on the control side; 10 % point of gm1 and gm2 432 to 685 mV (667 nominal), so mismatch, not the corner, now sets the resonator's linear range (resonator_linearity in signoff/pending) |
| Resonator at 2 MHz, 12 samples at tt and ss_cold, extracted | `make resonator_range`, commit ceaf61d | incremental Gm 10 % down at 630 to 715 mV at tt and 645 to 700 mV at ss_cold (six samples at tt and one at ss_cold under 650 mV, resonator_linearity in signoff/pending), and at most 2.6 % down at 0.45 V; the former adaptive tails read 410 to 435 and 390 to 420 mV (commit 77ddc0e) |
| Resonator at 2 MHz, 3 samples a corner, extracted | `signoff sim signoff/pukres_resonator.toml resonator_hd --corner tt,ss_cold,ff_hot`, commit ceaf61d | third harmonic at 0.43 V, the worse of gm1 and gm2, of 0.098 to 0.126 % at tt, 0.185 to 0.227 % at ss_cold and 0.102 to 0.181 % at ff_hot (row hd3_2mhz); the former adaptive tails read 1.64 to 2.02 % (commit 6be6ea6) |
| Q against supply at tt | `signoff sim signoff/pukres.toml qtune --corner tt --at vdd=1.7,1.8,1.9 --samples 0 --schematic`, commit 2ef96e3 | fitted zero-damping code 17.7, 16.9 and 16.6 at 1.7, 1.8 and 1.9 V (16.3, 15.4 and 15.0 with the class-A resonator; the first cut's triode units moved about 2.4 codes per 100 mV), so every code up to 16 stays damped over the range |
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

At -40 C with res and cap low the full 512-code tuning sweep did not finish within signoff's 30 minutes, because every code needs gmin stepping to its operating point there, so both ends come from the tuning_ends deck (codes 0, 1, 2, 190 to 193, 200, 201, 510 and 511). The comparator, DAC, gmin, resonator, CMFB and tuning runs there were made before the Q units were made 1.35 times stronger, which touches only the resonator bench's Q-code-31 figures among them, and their CMFB margins were read the former way, as 180 degrees plus the continuous phase (doc/notes/cmfb-margin-reading.md). Two design failures came out of the crossings and were mended before this version: the tuning range at the RC extremes (doc/notes/tuning-rc-extremes.md) and the Q range at the slowest RC (doc/notes/q-range-rc-extremes.md).

The crossings above ran on the schematic. With both blocks drawn and the resonator's adaptive tails in, the tuning_ends deck was run again at the four RC crossings (`signoff sim records/crossings.toml tuning_ends --corner ff_slowrc_hot,ss_slowrc_hot,ss_fastrc_cold,ff_fastrc_cold`, commit ed527bb). One case fails there and stands in signoff/pending:

| Crossing | Code 0 (MHz) | Code 511 (MHz) | Largest step near code 0 (kHz) |
|---|---|---|---|
| ff, 1.98 V, 85 C, res and cap high | 2.006 | 0.941 | 6.72 |
| ss, 1.62 V, 85 C, res and cap high | 1.985 | 0.934 | 6.48 |
| ss, 1.62 V, -40 C, res and cap low | 3.518 | 1.708 | 10.48 |
| ff, 1.98 V, -40 C, res and cap low | 3.558 | 1.722 | 10.71 |

- The top of the range at the slow RC extreme is 1.99 to 2.01 MHz against 2.15 (crossing_tune_top_slowrc), because the extraction adds 1.5 pF of bank wiring at code 0. Less fixed C2 would restore it, but would also push tune_step at ss_cold (7.78 kHz) over its 8 kHz, so the bank's wiring has to shrink first.
- At ff, 1.98 V and -40 C with res and cap low, the class-A core's AC operating point had landed in the resonator's common-mode latch from code 190 on. With the adaptive tails it lands on the working state (node 1 at 1.14 and 1.07 V, node 2 at 0.99 and 1.11 V, from a copy of that run's deck with the node voltages printed), and code 511 resonates at 1.722 MHz. No start-up run has been made at that crossing (doc/notes/power-up-latch.md).

The cmfb bench was run on the drawn core at all six crossings (`signoff sim records/crossings.toml cmfb --corner ff_lowv_hot,ss_highv_cold,ss_fastrc_cold,ff_fastrc_cold,ff_slowrc_hot,ss_slowrc_hot`, commit e0ed298). Two cases fail there and stand in signoff/pending (crossing_cmfb_margin):

| Crossing | Node 1 (deg) | Node 2, bank off (deg) | Node 2, bank on (deg) | Cuts left of -1, node 1 / node 2 bank off |
|---|---|---|---|---|
| ff, 1.62 V, 85 C | 68.9 | 54.5 | 92.2 | 0 / 1 |
| ss, 1.98 V, -40 C | no margin | no margin | no margin | |
| ss, 1.62 V, -40 C, res and cap low | 61.4 | 48.8 | 88.9 | 0 / 2 |
| ff, 1.98 V, -40 C, res and cap low | 52.9 | 41.4 | 84.4 | 1 / 2 |
| ff, 1.98 V, 85 C, res and cap high | 68.4 | 54.5 | 90.3 | 0 / 1 |
| ss, 1.62 V, 85 C, res and cap high | 73.8 | 59.5 | 93.9 | 0 / 0 |

- At ff, 1.98 V and -40 C with res and cap low, node 2's loop with the bank off crosses unity at 2.51 MHz 41.4 degrees from -1, against the row's 45.
- At ss, 1.98 V and -40 C, gmin and source stepping both fail to find the AC operating point, and the transient operating point lands in the resonator's common-mode latch (node 1 at 1.85 and 1.91 V, node 2 at 0.26 and 0.29 V, from a copy of that run's deck with the node voltages printed). There neither loop reaches unity (0.055 and 0.024 at 1 Hz), so the bench reads no margin.

### Transistor SNDR

`make sndr` (records/pukres_records.toml, tools/sndr_bench.py) runs the transistor loop at tt with -6 dBFS at 2.004 and at 2.000 MHz for 4,096 clocks after 2,048, at the codes of the trim search, and reads the in-band SNDR by the window-weighted tone fit of doc/blocks.md. The specification judges SNDR on the model, so these runs check that the transistors do not fall short unseen. One tone over 4,096 clocks scatters by a few dB (the ideal sizing loop, `python3 model/loop.py sndr --q 400 --frequency F`, gives 53.9 to 62.1 dB over eight tones from 2.000 to 2.008 MHz with the former method), so they show the transconductors' share, not a margin.

| Version | Method | Codes | 2.004 MHz (dB) | 2.000 MHz (dB) |
|---|---|---|---|---|
| First cut | former | 135, 21 | 50.8 | |
| Class-A pairs before the Q units were made 1.35 times stronger (commit 712f970) | former | 148, 19 | 47.2 | |
| Class-A pairs, resonator and bank extracted (commit 357db51) | former | 113, 16 | 46.1 | |
| Former adaptive tails, schematic (commit 661044f) | former | 154, 16 | 54.8 | |
| Former adaptive tails, resonator and bank extracted (design review R21) | former | 106, 17 | 47.8 | 51.8 |
| Former adaptive tails, schematic (commit edd9265) | window-weighted | 154, 16 | 57.4 | 60.2 |
| This version's squarer, resonator and bank extracted (commit ceaf61d) | window-weighted | | not finished | not finished |

The two runs of this version on the extracted core were started on commit ceaf61d and stopped after 1 h 15 min in their transients, unfinished, to leave the machine to CI; the transient runs about twice as long as before (doc/notes/tone-run-time.md). They stand in signoff/pending as transistor_sndr.
The former method fitted the tone unweighted and read the residual through a Hann window; it read known shaped noise about 2 dB high and a spur just outside the band 24 to 27 dB high, which is why the window-weighted method replaced it (doc/blocks.md).

### Runs that cover design-review findings

- Idle runs (`signoff sim signoff/pukres.toml idle --corner tt,ss_cold,ff_hot`, commit 661044f, input at rest, Q code 0, the capacitor code nearest 2 MHz): over 256 clocks after 128 of settling the bit stream toggles 46, 42 and 42 times with the dither on and 47, 63 and 28 times with it off at tt, ss_cold and ff_hot, and the fs/4 amplitude of the Hann-windowed stream is 0.0031, 0.0034 and 0.0016 of full scale with the dither on. The stream neither sticks (R1) nor locks into alternating bits (case C1) at these corners.
- Start-up (`make startup`, records/pukres_records.toml, about 20 minutes a run, commit 661044f): from a supply ramped from 0 V with every node at zero, input at rest and the dither off, the core reaches its operating point at tt, ss_cold and ff_hot on nominal samples, with node-1 and node-2 common modes of 1.063 / 1.022, 1.118 / 1.034 and 1.097 / 1.042 V after 100 us and the bit stream toggling 16, 8 and 16 times in the last 40 clocks. Started in the resonator's common-mode latch with the supply up (`startup_latch`), it returns within 0.66, 0.99 and 0.36 us, against 8.2, 9.7 and 4.0 us for the class-A resonator, because the adaptive tails hand their extra current back to the drains' node (doc/notes/power-up-latch.md). At ss_cold the idle stream returned from the latch alternates 1,0,1,0 (40 toggles in 40 clocks, node 2 at 55 mV), the lock of case C1 that the calibration's dither and invalid-dump rule must break. With 3 mismatch samples at ss_cold (`signoff sim records/pukres_records.toml startup --corner ss_cold --samples 3`) every sample reaches its common modes (node 1 1.08 to 1.17 V, node 2 1.00 to 1.06 V). One sample's bit stream is stuck with the dither off, node 2 held at 0.12 V differential, as two of three were with the class-A resonator: the DC block leaves the comparator only its offset at rest, calibration runs with the dither on, and a dump with no transition is invalid (R1). Mismatch samples at tt and ff_hot were run only on the class-A resonator (commit 357db51), where each reached its common modes. No run kept the latch. These start-up runs were made on the former adaptive tails and not yet on this version's squarer; on it, only the scratch common-mode kicks of doc/notes/resonator-linear-range.md (sixth attempt) have shown the core returning to its operating point.
- Operating point at ss_cold (`make op`, 255 analog transistors of the core, commit ceaf61d): 133 strong-inversion devices are saturated, the smallest margins being 113 mV (gmin's tail units), 115 mV (a unit of the bias block's mirror), 134 mV (gm2's fixed tail) and 141 mV (the squarers' pbias units), and 14 weak-inversion devices are saturated. In triode are only two NMOS of the SR latch, which the AC operating point leaves balanced at mid-rail because the clock is held low there. The 106 devices that are off are switches and unused bits. `op_report.txt` in the run folder lists each device.

## Layout

The resonator and the capacitor bank are drawn by short Magic Tcl scripts, which place the kit's own devices through its draw procedures and paint every wire. `make gds` builds build/gds/CELL.gds from each script (the GDS is never committed), extracts it with `signoff extract` and writes build/merged/CELL.spice for the modulator's benches. Each block has a configuration of its own, of kind analog, which checks DRC (the kit's KLayout deck and Magic), LVS (Magic and netgen) and extraction, and holds rows on the block alone: bank_dnl for the bank, q_zero_code and hd3_2mhz for the resonator. Both end in `SIGNOFF PASS` on commit ceaf61d.

| Block | Script | Area (um2) | Drawn devices | Matching | Own row |
|---|---|---|---|---|---|
| pukres_resonator | layout/pukres_resonator.tcl | 167,518 | 265 MOS (fingers and dummies), 350 res_high_po segments, 76 MIM | gm1 and gm2 pairs in ten 30 um fingers a side, ABBA with flipped neighbours and end dummies; tails as 25 fingers each in two cells around one empty finger place, t1 and t2 alternating with equal centroids; each squarer's sides ABBA inside its common device C, the gate bias copy between the two squarers, end dummies, the squarer diode's finger at the centre of its 24 tail copies; coupling caps in two rows of eight over the PMOS rows, with buses of their own; loads and their source resistors interleaved ABBA with end dummies; Q pair ABBA, each Q switch between its two resistor halves; C1 and C2 as unit arrays with a shared dummy ring | q_zero_code: 10.5 to 11.1, 12.5 to 13.4 and 9.8 to 10.2 over 3 samples at tt, ss_cold and ff_hot (4 to 24); hd3_2mhz: worst 0.227 % over 3 samples a corner (at most 0.25) |
| pukres_capbank | layout/pukres_capbank.tcl | 186,181 | 1,156 MIM (134 of them dummies), 66 MOS | one unit cell (p and n MIM of an LSB) arrayed 16 columns by 32 rows in a dummy ring; thermometer units in mirrored column pairs, b5 and b4 split over the two centre columns, b3 to b0 at the foot of the centre columns beside their switches; p and n sides alternating by column, with vss and top-plate shields in the gaps | bank_dnl: 0.18, 0.16 and 0.21 (at most 0.5, 3 samples, worst 0.20) |

![Resonator layout](doc/plots/layout_pukres_resonator.png) ![Capacitor bank layout](doc/plots/layout_pukres_capbank.png)

The resonator grew from 117,035 to 167,518 um2 with the squarer: its coupling caps take two rows of eight units, and its longer PMOS row pushes the gate bias chains out to the right. The pictures are drawn from the built GDS by `make layout_plots` (tools/layout_png.py, KLayout with the kit's layer colours).

Magic's extraction, as signoff writes it, keeps every finger and unit as a device of its own, which made the tone transient three times longer. tools/merge_parallel.py merges the devices of one model and size on the same nets into one with m, drops shorted dummies and keeps every wiring capacitor, and signoff/pukres.toml and the resonator's own configuration simulate that netlist (doc/notes/extracted-run-time.md). A merged device takes one mismatch draw for all its fingers, and carries mult = m, which the kit divides that draw by, so its spread is that of its fingers drawn apart. Magic counts the overlap of the MIM's top-plate metal over its bottom plate as wiring, about 6.6 fF on each 8.25 um bank unit and 42 fF on each 21.8 um C1 unit, so C1, C2 and the bank's step read about 5 % larger than the MIM model alone. The figures above include it.

The planted layout fault (tests/faults/bank_unit_route.patch) moves one bit-1 unit of the bank onto bit 2's plates. The bank's configuration catches it through bank_dnl at 2.13 to 2.16 LSB. The modulator's planted circuit fault (tests/faults/bias_rref_bridge.patch) bridges two sections of R_ref, and the new row dac_full_scale catches it at 0.79 to 0.82.

## Running it

pukres needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool, which must be on the PATH. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands run the main job (the transistor tone run at tt, which prints the recovered amplitude and writes `doc/plots/tone_tt.png`) and pass the tests:

```
python3 -m pip install -r requirements.txt && make tone
make test
```

`make tone` ends with exit 0 and its plot whenever the transistor run has printed its figures, although `signoff sim` itself exits non-zero while the agreement row has no model to compare with. It fails when the run fails. A shortened run of the same target is one of the tests.

`make test` is what CI runs (`.ci/run`): the pytest tests of the measurement code, the sizing loop and the main job, the pending list, the GDS and extraction of both drawn blocks (`make gds`), and then `signoff run` on signoff/pukres.toml, signoff/pukres_resonator.toml and signoff/pukres_capbank.toml side by side, over every corner. One bench at one corner is `make BENCH CORNER=tt` or `signoff sim signoff/pukres.toml BENCH --corner tt`, for the benches tuning, qtune, noise, cmfb, tone, idle, gmin, comparator, dac, resonator and op, and `make bank`, `make resonator_q` and `make resonator_hd` for the drawn blocks' own benches. Records too long for CI are `make sndr` (the transistor loop at 2.004 and 2.000 MHz, about an hour and a half; `SNDR_ARGS=--schematic` for the schematic), `make resonator_range` (gm1 and gm2 at 2 MHz to 1.0 V, 12 samples at tt and ss_cold, about 15 minutes), `make sndr_budget` (the sizing loop with the measured transfers, about 15 minutes), `make startup`, `make comparator_offset` and `make crossings` (about an hour on 8 cores), in configurations under records/ that include signoff/pukres.toml or signoff/pukres_resonator.toml.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `pukres_core.spice`, the analog top |
| `layout/` | the Magic Tcl scripts of the resonator and the capacitor bank |
| `benches/` | ngspice decks and the two core fixtures (`core_ac.inc`, `core_tran.inc`) |
| `pukres/` | measurement code (fs/4 demodulation, resonance fit, step and Q figures), ngspice runner, trim search |
| `tools/` | command benches and post scripts that signoff runs, the crossings table, the merge of extracted fingers, the layout pictures |
| `model/` | the sizing loop (`loop.py`), sampled exactly, used for clipping and SNDR budgets |
| `records/` | configurations for the long records: transistor SNDR, start-up, comparator offset, crossings |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `pukres.toml`, the drawn blocks' own configurations, the locked limits, and `pending` |
| `doc/` | block interfaces, design review, crossings record, design-failure notes, plots |

## Open items

`signoff/pending` lists every row of the specification that is not met and every part that is not built, with its reason. CI prints it before the sign-off run.
