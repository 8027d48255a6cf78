# Block interfaces

This page fixes what the blocks assume about each other: polarity, levels, bias currents and loads. Each block is one subcircuit in `cells/NAME.spice`, ports in the order below. Buses are written MSB first as separate ports (`cap_t6 … cap_t0`).

## Polarity

The loop only converges with the DAC pushing in the direction of the bit, as the sampled model shows (NTF poles at |z| = 0.64 with the first-cut weights):

| Signal | Sense |
|---|---|
| `bit` = 1 | v(n2p) > v(n2n) at the rising clock edge, through the DC block and preamp |
| DAC, `bit` = 1 | current pulled from `n1n` (I1) and from `n2n` (I2), so node 1 and node 2 move positive |
| gmin | v(inp) > v(inn) pushes current into `outp` (= `n1p`) |
| gm1 | v(n1p) > v(n1n) pushes current into `n2p` |
| gm2 | v(n2p) > v(n2n) pulls current from `n1p` |

A "Gm" here is the single-ended output current per differential input volt, i = Gm·(v+ − v−), flowing into the positive output and out of the negative one. A "differential capacitance" C is the floating capacitance between the p and n nets, so C·dv/dt = i and ω0 = sqrt(Gm1·Gm2/(C1·C2)).

## Levels and currents at tt

| Quantity | Value | Note |
|---|---|---|
| Supply | 1.8 V (1.62 to 1.98 V) | |
| Sensor common mode | 0.95 V (0.9 to 1.0 V) | 1 kΩ differential source |
| Node 1 and node 2 common mode | 1.0 V | each set by its own CMFB loop in the resonator |
| Node swing at −6 dBFS | 0.37 V (node 1) and 0.38 V (node 2) differential peak at tt, up to 0.44 V on node 1 at ff_hot | tone bench, transistors |
| Gm_in | 150 uS | 1/Gm_in = 6.7 kΩ |
| Gm1, Gm2 | 250 uS each | C1 = 19.3 pF differential, so Gm/C = ω0 at 2 MHz with the transconductors' own capacitance |
| Full scale | 200 mV peak differential | I_FS = Gm_in·V_FS = 30 uA |
| DAC | drive I1 = 0.96·I_FS = 28.8 uA, I2 = 0.56·I1 = 16.1 uA | a steered pair of tail I gives a drive of I/2 in the convention above, so the tails are 57.6 and 32 uA, 18 and 10 unit cells of 3.2 uA |
| gm1 and gm2 peak signal current | 104 uA at −6 dBFS in the sizing loop, 84 uA in the first cut's transistor loop (doc/notes/resonator-clipping.md) | a 250 uA tail at the midpoint of each split degeneration, 125 uA a side at rest, with an adaptive tail that adds current as the input grows (large-signal behaviour below) |
| C2 | 7.8 pF fixed plus the 9-bit bank, LSB 71 fF differential | the fixed part with the parasitics is about 135 LSBs |

## Bias nets

| Net | Meaning |
|---|---|
| `ibias` | 10 uA at tt pushed into the IP by the platform, which must make it as a bandgap voltage over a `res_high_po` resistor (W=0.69) of the same die, so that IBIAS·R_ref, and with it the DAC's full scale, stays the same at every corner. A constant 10 uA makes the full scale follow `res_high_po`, and with it the tone row fails at ff_hot and the Q row fails at ss, 1.62 V, 85 C with res and cap high. The bias block sinks IBIAS through R_ref, so the pin sits at 0.95 to 1.01 V and the platform's source needs that much headroom. |
| `nbias` | gate of the NMOS unit `sky130_fd_pr__nfet_01v8 W=4 L=2` (source at vss), which then carries 10 uA |
| `pbias` | gate of the PMOS unit `sky130_fd_pr__pfet_01v8 W=8 L=2` (source at vdd), which then carries 10 uA |
| `iref` | gate of the DAC unit, `sky130_fd_pr__nfet_01v8 W=2 L=4` over 94 um of `res_high_po` (W=0.35) to vss, which then carries the DAC unit current of 3.2 uA; it follows Gm_in because it comes from a gmin replica driven by IBIAS·R_ref |

Mirrors copy these units by `m` or by identical parallel instances; a block that needs another ratio draws its own diode from a unit.

## Ports

| Block | Ports |
|---|---|
| pukres_gmin | vdd vss inp inn outp outn nbias pbias |
| pukres_resonator | vdd vss n1p n1n n2p n2n q4 q3 q2 q1 q0 nbias pbias |
| pukres_capbank | vss n2p n2n cap_t6 … cap_t0 cap_b5 … cap_b0 |
| pukres_dac | vdd vss bit bitb dith dith_en n1p n1n n2p n2n dp dn iref |
| pukres_comparator | vdd vss inp inn dp dn clk rst_n bit bitb |
| pukres_bias | vdd vss ibias nbias pbias iref |
| pukres_core | vdd vss inp inn clk rst_n ibias cap_t6 … cap_t0 cap_b5 … cap_b0 q4 … q0 dith dith_en bit |

Digital pins swing from vss to vdd. `cap_t` is thermometer-coded (7 units of 64 LSB), `cap_b` binary (1 to 32 LSB); capacitor code 0 is the highest frequency. Q code 0 is the most damped (Q below 30), code 31 is negatively damped.

## Large-signal transfers of gm1 and gm2

gm1's and gm2's adaptive tails respond to the swing within a few nanoseconds, and on the drawn resonator the wiring slows them, so their large-signal transfer is only meaningful at the loop's own frequency. The transfer that the sizing loop and the behavioural model take comes from `resonator_range` in the resonator's own configuration (records/resonator_records.toml, `make resonator_range`): each transconductor is driven at 2 MHz to 1.0 V peak differential with the other node held, and the in-phase harmonics of the output current over one cycle give the memoryless transfer as a Chebyshev series, written to `gm1_transfer.txt` and `gm2_transfer.txt` in the run folder. The resonator bench's slow ramp gives only the small-signal Gm and node 1's own conductance, because a ramp missed the tails' loss of linearity at 2 MHz on the extraction (doc/notes/adaptive-tail-extracted-speed.md). `resonator_hd` holds the third harmonic at 0.43 V to 0.25 % in the configuration's own row.

## In-band SNDR

We read the in-band SNDR of a bit stream (`pukres.measure.in_band_sndr`, used alike for the transistor loop and for the model) by fitting the tone under a Kaiser window (beta 9), taking the residual's spectrum under the same window and counting each bin that crosses a band edge by the share of it that lies in the band. An unweighted fit sees the 1-bit stream's large out-of-band noise through the rectangular window's sidelobes and leaves it in the band as an error of the tone, so the former method (unweighted fit, Hann spectrum, whole edge bins) read known shaped noise about 2 dB high and a spur 20 to 40 kHz outside the band 24 to 27 dB high. Counting whole edge bins makes the 20 kHz band 11 bins (21.5 kHz) wide at 4,096 clocks, which adds about 0.9 dB. The Kaiser window's main lobe is 3 bins against 4 for Blackman-Harris, so it counts less of the noise and spurs just beyond the band edges, while its sidelobes, 66 dB down, keep the far out-of-band noise out. The tests of known answer in tests/test_measure.py hold the method to shaped noise of computed in-band power, with and without spurs in and beyond the band. A spur within about 3 bins of a band edge, noise rising as the fourth power of the offset and a spur 80 dB above the in-band noise are read high, and a spur 1.5 bins from the tone is read low because the fit takes part of it as the tone; those cases stay in the tests as expected misses. One reading over 4,096 clocks scatters by about 2.5 dB (one sigma) even with the method right, so single transistor runs are compared with that in mind.
