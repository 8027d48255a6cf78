# Transconductor clipping in the loop

The first budget biased gm1 and gm2 for about 1.6 times a peak of 3.3·I_FS with Gm_in = 250 uS. In the sampled behavioural loop (`python3 model/loop.py tone --clocks 700 --gm-in 250e-6`) the peak current of either transconductor is about 175 uA at -6 dBFS, 3.5·I_FS. With a tanh limit of 200 uA on both (`--tail 200e-6`) the recovered tone falls by 1.4 dB, to -1.03 dB against the input, and with 150 uA by 2.6 dB. An earlier exploratory run of the same loop over 9200 clocks put the SNDR at 51 dB unlimited and 26 dB with the 200 uA limit.

Cause: the DAC puts a full-scale square wave into the resonator every clock, so the peak scales with the DAC current, which the full scale ties to Gm_in. It does not depend on Gm1, Gm2, C1 or C2. At 250 uS the four tails alone would have needed close to 0.9 mA.

Fix: Gm_in = 150 uS, so the peak is about 105 uA and 130 uA tails fit in the supply-current row (`--tail 130e-6` reads -0.21 dB). The price is input-referred noise, which is now referred through the smaller Gm_in.
