# Transconductor clipping in the loop

The plan biased gm1 and gm2 for about 1.6 times a peak of 3.3·I_FS with Gm_in = 250 uS. In the sampled behavioural loop (model/loop.py) the peak current of either transconductor was 3.6·I_FS at -6 dBFS, and a tanh-limited transconductor with its limit at 0.8 of that peak dropped the SNDR from 51 dB to 26 dB and the recovered tone by 1.2 dB.

Cause: the DAC puts a full-scale square wave into the resonator every clock, so the peak scales with the DAC current, which the full scale ties to Gm_in. It does not depend on Gm1, Gm2, C1 or C2. At 250 uS the four tails alone would have needed close to 0.9 mA.

Fix: Gm_in = 150 uS, so the peak is about 110 uA and 130 uA tails fit in the supply-current row. The price is input-referred noise, which is now referred through the smaller Gm_in.
