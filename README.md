# pukres

pukres is a continuous-time bandpass sigma-delta modulator on SKY130 for the sensor platform's inductive and capacitive position sensors. It digitizes a 2 MHz carrier over 20 kHz with an 8 MHz clock (fs/4), from 1.62 to 1.98 V and -40 to 85 C. A differential transconductor turns the sensor voltage into current, a gm-C resonator at fs/4 integrates the difference between that current and the feedback DAC's, and a clocked comparator quantizes resonator node 2 once per clock. The one-bit stream returns through a half-clock-delayed NRZ current DAC into both resonator nodes, so the noise transfer function has its zero pair at fs/4. The resonator's capacitor and Q codes are trimmed so that the notch sits on 2 MHz.

This is the first cut: every block is transistors and the loop converts at the typical corner. The calibration logic, the behavioural model and the layout are not built yet (see [Open items](#open-items)).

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

All figures below come from one `signoff run signoff/pukres.toml` on a clean clone (the CI run of this version), on the schematic with estimated wire loads: no block is drawn or extracted yet, although the rows ask for the extracted core. Its last line was `SIGNOFF OPEN`, because every row that is not met stands in the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| tone_tt: -6.02 dBFS 2.000 MHz tone, error (dB) | within ±1 | 0.13 | | | met, schematic |
| tone: the same at every corner (dB) | within ±1 | 0.13 | 0.17 | 0.17 | met, schematic |
| supply_current (mA) | at most 0.9 at tt | 0.850 | | | met, schematic |
| tune_top: centre at code 0 (MHz) | at least 2.15 | 2.706 | 2.248 | 3.352 | met, schematic |
| tune_bottom: centre at code 511 (MHz) | at most 1.85 | 1.331 | 1.093 | 1.669 | met, schematic |
| tune_step: largest step within 1.85 to 2.15 MHz (kHz) | at most 8 | 4.13 | 6.17 | 2.61 | met, schematic |
| q_reach: highest damped Q | at least 200 | 1121 | 1835 | 643 | met, schematic |
| q_step: largest 1/Q step, worst of 3 mismatch samples | at most 0.005 | 0.00273 | 0.00257 | 0.00303 | met, schematic |
| cmfb_margin: worse CMFB phase margin (deg) | at least 45 | 89.1 | 87.5 | 89.6 | met, schematic |
| noise: input-referred at 2 MHz (nV/rtHz, from .noise) | at most 30 | 43.6 | 43.3 | 42.6 | missed, pending |
| agreement, sndr, cal_time, cal_loss | | | | | pending: no model yet |
| logic_bench, logic_reset, flow rows | | | | | pending: no calibration logic yet |

The tone bench picks its own codes at each corner: a trim search over AC runs finds the capacitor code nearest 2 MHz and the first damped Q code at least 0.0015 in 1/Q from the fitted zero (135 and 21 at tt, 42 and 26 at ss_cold, 305 and 19 at ff_hot in this run). The supply current is 0.744 mA at ss_cold and 0.975 mA at ff_hot, where the row does not apply. The noise figure is an estimate from .noise with the loop open and the DAC static, since ngspice has no periodic noise analysis. The spectrum of the tt tone run is `doc/plots/tone_tt.png`, written by `make tone` (`tools/spectrum.py`).

![Bit-stream spectrum of the tone run at tt](doc/plots/tone_tt.png)

The noise row is missed by about 45 %. Two attempts are recorded in doc/notes/ (bias filters, then one tail at the midpoint of each resonator transconductor's degeneration, 60 to 44 nV/rtHz at tt). What remains is mostly gmin's own tails and resistor and the current sources on node 1, all referred to the input through Gm_in = 150 uS, which we chose below the planned 250 uS to keep gm1 and gm2 out of clipping within the supply-current row (doc/design_review.rst).

### Block benches

Each figure comes from `signoff sim signoff/pukres.toml BENCH --corner CORNER` on the schematic with estimated wire loads (no layout, no extraction, no mismatch).

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator | decision delay after the rising edge (ns) | 0.095 | 0.126 | 0.079 |
| comparator | supply current at 8 MHz (uA) | 11.6 | 7.8 | 16.3 |
| comparator | every bit of the test sequence right | yes | yes | yes |
| dac | node-1 drive I1 (uA) | 28.81 | 28.52 | 28.95 |
| dac | I2/I1 (loop weights 0.25/0.45 = 0.556) | 0.5549 | 0.5546 | 0.5553 |
| dac | common-mode current left on node 1 (uA) | 0.31 | -0.13 | 0.77 |
| dac | settled to 1 % after the falling edge (ns) | 0.76 | 0.95 | 0.59 |
| dac | dither referred to node 2 (mV) | 36.0 | 45.7 | 30.3 |
| gmin | Gm_in, small signal (uS) | 152.1 | 144.8 | 164.0 |
| gmin | chord Gm at 200 mV peak differential (uS) | 146.2 | 139.1 | 157.6 |
| gmin | DAC I1 drive over 0.96·Gm_in·V_FS (1 is exact full scale) | 0.992 | 0.945 | 1.020 |
| resonator | gm2 small-signal Gm (uS) | 252.5 | 234.3 | 278.3 |
| resonator | node-2 input at which gm2's incremental Gm is down 10 % (mV differential) | 347 | 330 | 353 |
| resonator | node 1 / node 2 common mode (V) | 0.993 / 0.986 | 0.969 / 0.990 | 1.009 / 0.985 |

gm2's incremental Gm falls well below its small-signal value at the 0.45 V node-2 swing of a -6 dBFS tone (by 27 to 29 % in an earlier run of the two-tail version), while its chord Gm stays close to it. The loop tolerates that at -6 dBFS (the tone rows hold at every corner), and the behavioural model will take this transfer from the block run.

### Runs that cover design-review findings

- Idle run at tt (`make idle`, input at rest, Q code 0, capacitor code 135): over 256 clocks after 128 of settling the bit stream toggles 42 times with the dither on and 45 times with it off, and the fs/4 amplitude of the Hann-windowed stream is 0.0034 of full scale with the dither on (0.0002 with it off). The stream neither sticks (R1) nor locks into alternating bits (case C1) at this corner.
- Operating point at ss_cold (`make op`, every analog transistor of the core, 236 in all): 115 strong-inversion devices are saturated, the smallest margin being 57 mV (the load-bias unit in gmin) and 82 mV (a replica tail in the bias block), and the shared tails of gm1 and gm2 keep 87 and 104 mV (doc/notes/resonator-tail-noise.md). 8 devices in weak inversion are saturated. The only devices in triode are two NMOS of the SR latch, which the AC operating point leaves balanced at mid-rail because the clock is held low there, and 111 switches and unused bits are off. `op_report.txt` in the run folder lists each device.
- gm2's large-signal transfer (R8): see the resonator rows above.

## Running it

pukres needs the SKY130 PDK under `$PDK_ROOT`, ngspice, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool, which must be on the PATH. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands run the main job (the transistor tone run at tt, which prints the recovered amplitude and writes `doc/plots/tone_tt.png`) and pass the tests:

```
python3 -m pip install -r requirements.txt && make tone
make test
```

`make test` is what CI runs (`.ci/run`): the pytest tests of the measurement code, the pending list, and `signoff run signoff/pukres.toml` over every corner. One bench at one corner is `make BENCH CORNER=tt` or `signoff sim signoff/pukres.toml BENCH --corner tt`, for the benches tuning, qtune, noise, cmfb, tone, idle, gmin, comparator, dac, resonator and op.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `pukres_core.spice`, the analog top |
| `benches/` | ngspice decks and the two core fixtures (`core_ac.inc`, `core_tran.inc`) |
| `pukres/` | measurement code (fs/4 demodulation, resonance fit, step and Q figures), ngspice runner, trim search |
| `tools/` | command benches and post scripts that signoff runs |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `pukres.toml`, the locked limits, and `pending` |
| `doc/` | block interfaces, design review, design-failure notes, plots |

## Open items

`signoff/pending` lists every row of the specification that is not met and every part that is not built, with its reason. CI prints it before the sign-off run.
