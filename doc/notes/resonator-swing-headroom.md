# Resonator devices out of saturation under a full swing

The resonator bench drives both node pairs of a stand-alone resonator in quadrature at 2 MHz, 0.65 V differential peak each, about the core's node common modes, and prints the least Vds - Vdsat of every transistor over two cycles. With the first cut at ss_cold the loads fell 16 mV below saturation, the Q-pair tails 52 mV and the Q pair 20 mV.

Cause: the loads dropped 0.22 V across their degeneration, which with the node 0.33 V above its common mode left less than Vdsat at 1.62 V. The Q pair's sources follow its gates, so at the low peak they sit 0.65 V less Vgs above ground, too little for an nbias unit. The Q pair itself is cross-coupled, so its Vds is its Vgs less the differential swing, and at 0.65 V no gate-source voltage serves both the device and its tail: their two margins add up to about -5 mV whatever the width.

Fix: the load units have 19 kOhm (0.19 V), the Q-pair tails run at the main tails' quarter density from the tail-bias net, and the Q pair is W=12 so that its tails keep 7 mV and the pair itself is 9 mV short at the very peak. At ss_cold every other transistor now stays saturated, the least being the loads at 14 mV, the CMFB injectors at 29 mV, the pairs at 143 mV and the tails at 102 mV. The lower load drop and the weak-inversion Q tails cost about 0.8 nV/rtHz of resonator noise at tt.
