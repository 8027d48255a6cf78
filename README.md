# pukres

pukres is a continuous-time bandpass sigma-delta modulator on SKY130 for the sensor platform's inductive and capacitive position sensors. It digitizes a 2 MHz carrier over 20 kHz with an 8 MHz clock (fs/4), from 1.62 to 1.98 V and -40 to 85 C. A differential transconductor turns the sensor voltage into current, a gm-C resonator at fs/4 integrates the difference between that current and the feedback DAC's, and a clocked comparator quantizes resonator node 2 once per clock. The one-bit stream returns through a half-clock-delayed NRZ current DAC into both resonator nodes, so the noise transfer function has its zero pair at fs/4. The resonator's capacitor and Q codes are trimmed so that the notch sits on 2 MHz.

This is the first cut: every block is transistors and the loop converts at the typical corner. The calibration logic, the behavioural model and the layout are not built yet (see [Open items](#open-items)).

```
            +------+  i1  +-------------------- resonator ---------------------+
 inp/inn -->| gmin |----->| node1 (C1) --gm1--> node2 (C2 + capbank) --+--------|--||--> preamp -> StrongARM -> SR -> FF(fall) --+--> bit
 (1k src)   +------+      |   ^    ^---------- -gm2 -----------------+ |        | DC block   ^ dither   (clk rise)                  |
                          | Q-enh+triode(q)  CMFB x2           cap_t,cap_b     |            |                                      |
                          +----^----------------------------------^-----------+            |                                      |
                               |  I1                               |  I2                    | dither leg                           |
                               +------------ dac (NRZ, starts T/2 after the sample) --------+<------------------------------------+
 ibias --> bias (mirrors, gmin replica for the DAC reference)
```

## Results

RESULTS_TABLE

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
| resonator | gm2 small-signal Gm (uS) | 253.0 | 237.4 | 277.0 |
| resonator | node-2 input at which gm2's incremental Gm is down 10 % (mV differential) | 329 | 329 | 327 |
| resonator | node 1 / node 2 common mode (V) | 1.026 / 1.020 | 0.953 / 0.970 | 1.079 / 1.059 |

gm2's incremental Gm is down 27 to 29 % at the 0.45 V node-2 swing of a -6 dBFS tone, while its chord Gm (current over voltage) is still 93 % of the small-signal value. The loop tolerates that at -6 dBFS (the tone rows hold at every corner), and the model will take this transfer as the plan asks.

### Runs that cover design-review findings

- Idle run at tt (`make idle`, input at rest, Q code 0, capacitor code 137): over 256 clocks after 128 of settling the bit stream toggles 42 times with the dither on and 44 times with it off, and the fs/4 amplitude of the Hann-windowed stream is 0.0034 of full scale with the dither on (0.0002 with it off). The stream neither sticks (R1) nor locks into alternating bits (case C1) at this corner.
- Operating point at ss_cold (`make op`, every analog transistor of the core, 236 in all): 115 strong-inversion devices are saturated, the smallest margin being 57 mV (the load-bias unit in gmin) and 82 mV (a replica tail in the bias block), and the gm1 and gm2 tails keep 152 mV or more. 8 devices in weak inversion are saturated. The only devices in triode are two NMOS of the SR latch, which the AC operating point leaves balanced at mid-rail because the clock is held low there, and 111 switches and unused bits are off. `op_report.txt` in the run folder lists each device.
- gm2's large-signal transfer (R8): see the resonator rows above.

## Running it

pukres needs the SKY130 PDK under `$PDK_ROOT`, ngspice, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the project's sign-off tool, which must be on the PATH. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands run the main job (the transistor tone run at tt, which prints the recovered amplitude and writes `doc/plots/tone_tt.png`) and pass the tests:

```
python3 -m pip install -r requirements.txt && make tone
make test
```

`make test` is what CI runs (`.ci/run`): the pytest tests of the measurement code, the pending list, and `signoff run signoff/pukres.toml` over every corner. One bench at one corner is `make BENCH CORNER=tt` or `signoff sim signoff/pukres.toml BENCH --corner tt`, for the benches tuning, qtune, noise, cmfb, tone, idle, comparator, dac, resonator and op.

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
