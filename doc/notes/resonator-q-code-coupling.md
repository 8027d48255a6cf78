# Q code lost its low bits on the drawn resonator

On the first extraction of the drawn resonator, qtune at tt stepped 1/Q by 0.0013 from code 0 to 1 and by 0.0032 from 1 to 2, against 0.0034 for both on the schematic. The carries stepped by 1.5 to 2 LSB (0.0048 from 3 to 4, 0.0054 from 7 to 8 and from 15 to 16). q_step failed at 0.0064 (ff_hot) and q_reach at 189 (tt).

Cause: the wiring capacitance of the Q network, not its resistance. The switches sat in the first NMOS row and the resistor halves in the resistor row, so every q<b>a and q<b>b net had a spine of its own in the left channel and a track in both rows, 100 to 140 um long at a 0.5 um pitch. The two halves of a bit lay next to each other on both, with 36 to 40 fF between them (40.5 fF for q0a to q0b), and each bit's a half lay next to the b half of the bit above (36.3 fF for q0a to q1b). At 2 MHz, 40 fF is 2 MOhm, against the 0.89 MOhm of bit 0. The open switch was bypassed, and current took paths from sqp to sqn across the halves of two bits, so the low bits were weak and every bit leaked when off. The Q-pair sources also met on adjacent spines and tracks (55.6 fF from sqp to sqn).

Fix: each switch is placed in the resistor row between its two halves. The even chains (bits 0 to 3) end at the top of the row, so their switch is flipped upside down and the halves meet its source and drain on short tracks nearest the devices. Bit 4 is a single segment, so it is drawn with sqp and sqn at the top and its switch upright. A tap column beside each switch keeps it within the latch-up distance. The q<b>a and q<b>b nets no longer need spines, and only the gates go to the channel. sqp and sqn are kept apart, with vss, taildiode or tailbias between them in every row and taildiode between their spines. The q<b>a to q<b>b coupling is now 2.7 to 3.0 fF, the coupling between different bits and from a half to the far source is below 1 fF, and sqp to sqn is 4.3 fF.

The largest step is now 0.0031 (tt), 0.0027 (ss_cold) and 0.0038 (ff_hot), and at most 0.0038 over 3 mismatch samples. The highest damped Q is at least 543 in every sample. Every step is 0.90 to 1.06 of the schematic's except the 15 to 16 carry, which is about 1 LSB on the extraction (0.0024 at tt) and about 0.6 LSB on the schematic (0.0016). A res_high_po head is worth about 1 um of body. The schematic gives each half a single head, which weakens bit 4 by nearly 4 % and bit 0 by 0.2 %, while the layout has a head on every 27.2 um segment and weakens every bit alike.
