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
