# gmin's tails dominated its noise

gmin's share of the input-referred noise was 21.8 nV/rtHz at tt (design review R18): 11.2 from each of its two tails, 9.2 from the degeneration resistor, 7.4 from the pair and about 9 from the loads and their bias.

Cause: with the degeneration resistor between two tails, each tail's noise current leaves differentially, as in the resonator (resonator-tail-noise.md). The loads dropped only 125 mV across their 2.5 kΩ degeneration, and a degenerated source's noise power goes as its current over that drop.

Fix: one tail of ten nbias units at the midpoint of the degeneration, which is split into two 2.2 kΩ halves, so the tail noise leaves as common mode. The pair grew to W=200 (L=0.5, lvt) to lift its sources back, and at ss_cold with 0.9 V of input common mode the tail keeps 0.21 V of drain-source against 0.14 V of Vdsat. The loads are five lvt units (W=40, L=1, 22 kΩ each) a side, with 0.22 V across the degeneration as on the resonator's loads, so at ss_cold they stay saturated up to 1.33 V, the 1.5 times peak of node 1.

The noise bench now gives gmin 14.0, 12.8 and 14.7 nV/rtHz at tt, ss_cold and ff_hot. What remains is the degeneration (9.7), the loads (7.9) and the pair (6.1), and the first and last of these add up to about the noise of a plain 6.7 kΩ. Less would need a larger drop across the loads, which node 1's swing does not leave, or loads that carry signal. Gm_in is 150.1, 141.0 and 163.3 uS, and the chord Gm at 200 mV is 3.5 % below it (3.9 % before). gmin draws 111 uA at tt (107 before).

Its loads supply slightly more than the tail takes, because their NMOS unit sits at a higher drain voltage than the tail's: 1.4, 2.8 and 4.4 uA a side at ss_cold, tt and ff_hot, which the node 1 common-mode loop gives back.
