# Resonator noise above its share

The noise bench put the resonator's share of the input-referred noise at 31.3 nV/rtHz at tt, against about 20 that the noise row needs from it (design review R18).

Cause: most of it comes from parts that the transconductors' Gm and the node swing fix. Grouped from the noise bench's per-device table at tt, the degeneration resistors of gm1 and gm2 give 18.7 nV/rtHz and the loads with their resistors 17.4, which together are already 25.5. The Q-pair tails give 10.1, the pairs 9.4, the CMFB injectors 7.6 and the Q units 3.3. The loads cannot take more degeneration drop, because a node 0.33 V above its common mode at ss_cold leaves them 14 mV of margin, and the Q-pair tails cannot take any (see resonator-swing-headroom.md).

Fix, in part: the CMFB injectors have 5 kOhm of source degeneration (20 kOhm under their diode, so the 4:1 ratio holds), which took them from 10.2 to 7.6 nV/rtHz. The tail-bias diode now reaches the tails through 500 kOhm into their gate capacitance, which removed its 5.7 nV/rtHz and lowered the bias block's share from 5.1 to 3.4. With the swing fixes the resonator gives 30.3, 29.9 and 29.4 nV/rtHz at tt, ss_cold and ff_hot, and the total is 42.9, 42.6 and 41.7. Loads that carry signal would remove the 17.4, but no such cell fits the supply (resonator-linear-range.md).
