# Resonator common-mode latch at power-up

The resonator's two transconductors form a common-mode loop with positive gain: node 1 high turns gm1 on harder, which pulls node 2 down, which turns gm2 off, which lets node 1 rise. The two CMFB loops hold this down only while their injectors are in range. Run alone (benches/resonator_q.sp, without gmin's loads or the DAC's common-mode sources), the drawn resonator at ss_cold in one mismatch sample had only this DC solution: node 1 at 1.53 V, node 2 at 0.60 V, gm2's tail node at 15 mV and no resonance. The bench now holds the nodes at 1.0 V for DC through 10 H, which leaves its AC untouched.

In the whole core the state is passed through at power-up but not kept. `make startup` (records/pukres_records.toml) ramps the supply and the platform bias from 0 V over 5 us with every node at zero. At tt the 2 MOhm and 5 pF bias filters start empty, so the pbias copies are fully on and the common-mode reference sits near the supply while the loads' gate lags. Then pbias overshoots, the reference falls to about 0.3 V, both CMFB amplifiers leave their range, node 2 sits near 0 V with gm2 off and node 1 near the supply. The core leaves this state near 50 us, once the reference is back near 0.6 V, and reaches its operating point after about 70 us. The bit stream keeps toggling through part of the latched stretch, so toggles alone do not show it.

Started in the latched state with the supply and bias already up (`startup_latch`), the core returns to its operating point within 8.2 us at tt and 9.7 us at ss_cold.

The calibration must therefore not start before the bias has settled, 100 us after the supply is up. With 3 mismatch samples at ss_cold every sample reached its common modes by 100 us, and two of them had a stuck bit stream with the input at rest and the dither off, which the dither cleared. With 3 samples at tt and ff_hot every sample reached its common modes too, and started in the latch at ff_hot the core returned within 4.0 us. No run kept the latch. At the crossing at ff, 1.98 V, -40 C with res and cap low, the AC operating point of the class-A core landed in it; with the resonator's adaptive tails it lands on the working state, and no start-up run has been made there. If one does, a switch across each bias filter resistor, closed while rst_n is low, would settle the bias nets in about a microsecond at their proper ratios, and the node-2 injectors' range would have to exceed gm1's tail current less the node-2 loads.

With the resonator's adaptive tails (commit 661044f) the core still reaches its operating point from power-up at tt, ss_cold and ff_hot on nominal samples, and started in the latch it returns within 0.66, 0.99 and 0.36 us. The tails mirror their extra current back onto the drains' node, which takes part of the load off node 2's injectors while the state breaks up.
