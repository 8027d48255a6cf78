# Resonator tails dominated the input noise

With the bias filters fixed, the CI sign-off run gave 60.0, 63.5 and 55.5 nV/rtHz at tt, ss_cold and ff_hot against the 30 nV limit. A .noise run that separated the blocks put 52 nV in the resonator, most of it from the four tails of gm1 and gm2 at about 20 nV each.

Cause: with the degeneration resistor between two tails, each tail's noise current leaves the pair differentially at R/(R+2/gm), about 0.76 here, which is a noise voltage of about i_n·R at the stage input. Referred to the sensor through Gm2/Gm_in, every tail contributed about as much as gmin's own resistor.

Fix: each transconductor has one tail at the midpoint of its degeneration resistor, split into two 1.35 kOhm halves. The tail noise now reaches both sides equally and cancels as common mode. The cost is 0.19 V of DC across each half, which the two-tail form avoided for headroom (design review R10). To give that back, the tails run at a quarter of the nbias unit's current density from their own diode (Vdsat about halved), and at 140 uA a side. At ss_cold the tails keep 87 and 104 mV above Vdsat at the operating point, and the tone rows still hold at every corner (0.13, 0.17 and 0.17 dB). Noise fell to 43.6, 43.3 and 42.6 nV/rtHz, which still misses the row. The supply current at tt rose from 0.826 to 0.850 mA.
