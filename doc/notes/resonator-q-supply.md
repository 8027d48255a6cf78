# Q zero moved with the supply

With the triode Q units' gates driven to vdd by the q pins, the fitted zero-damping code at tt was 22.4 at 1.80 V and 20.0 at 1.90 V, and the code picked by the calibration went undamped about 33 mV of supply later (design review R15).

Cause: a triode unit's conductance follows its gate overdrive, which is vdd less the Q-pair source voltage, so the Q code's whole scale moved with the supply and, through the threshold, with temperature.

Fix: each bit is a res_high_po resistor between the Q-pair sources, split in two halves with an NMOS switch in the middle. The switch sits at the sources' common mode, so it sees no signal, and its 0.6 to 0.9 kOhm is about 1 % of its bit, which leaves little supply dependence. The qtune bench at tt now fits the zero at 20.25, 19.29 and 18.97 at 1.7, 1.8 and 1.9 V, and at 18.34, 19.29 and 20.57 at -3, 27 and 57 C. About half of what is left below 1.8 V is the loads' output conductance, which rises as their source-drain voltage falls: with ideal current sources in their place (a diagnostic run, not kept) the zero moved 0.44 codes from 1.7 to 1.8 V instead of 0.97. Ideal sources for the tail bias or the common-mode reference changed nothing.

The resistors follow 1/R, and a conductance on node 1 enters 1/Q through C1, so the step now spreads with R·C: 0.0021 at ss_cold, 0.0025 at tt and 0.0031 at ff_hot, against 0.0024 to 0.0028 with triode units. The zero spreads with it, from code 15.0 (ff_hot) to 27.4 (ss_cold). The fixed 150 kOhm between the sources and a 37.5 kOhm half for q4 centre that window, so that code 0 stays below Q 30 (24 at ff_hot) and code 31 stays undamped (1/Q = -0.0053 at ss_cold).

These figures are from the first sizing of the units. They have since been made 1.35 times stronger for the slowest RC (q-range-rc-extremes.md), and the qtune bench at tt now fits the zero at 16.3, 15.4 and 15.0 at 1.7, 1.8 and 1.9 V and at 14.6, 15.4 and 16.5 at -3, 27 and 57 C.
