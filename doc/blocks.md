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
| gm1 and gm2 peak signal current | 104 uA at −6 dBFS in the sizing loop, 84 uA in the first cut's transistor loop (doc/notes/resonator-clipping.md) | one 262 uA tail at the midpoint of each split degeneration, 131 uA a side; incremental Gm is down 10 % at 0.35 V differential input |
| C2 | 7.8 pF fixed plus the 9-bit bank, LSB 71 fF differential | the fixed part with the parasitics is about 135 LSBs |

## Bias nets

| Net | Meaning |
|---|---|
| `ibias` | 10 uA pushed into the IP by the platform; the bias block sinks it through R_ref, so the pin sits at 0.95 to 1.01 V and the platform's source needs that much headroom |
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
