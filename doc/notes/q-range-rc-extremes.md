# Q range short at the slowest RC

With the switched res_high_po Q units as first sized, the crossings run put the zero-damping code beyond code 31 with res and cap high at 85 C: `signoff sim records/crossings.toml qtune --corner ss_slowrc_hot` found no undamped code and a highest Q of 102, so q_reach would fail there, and the noise bench fell back to code 31.

Cause: the zero moves by about 27 codes between the RC extremes. The Q pair runs in weak inversion, so its transconductance falls with temperature, and at the top codes its 2/gm is a large part of the resistance between its sources, which compresses the upper codes just where the slow extreme needs them.

Fix: every Q unit is 1.35 times stronger (its res_high_po 1.35 times shorter), with the fixed 150 kOhm and the pair unchanged. `signoff sim records/crossings.toml qtune` at the six crossings then put the zero between code 9.9 (ff, res and cap low, -40 C) and 29.4 (ss, res and cap high, 85 C), with q_reach at least 291 and the largest 1/Q step 0.0048 (ss, res and cap low, -40 C, worst of 3 samples) against the row's 0.005. A factor of 1.5 moved the slow extreme's zero to 26.7 but made that step 0.0051. At the locked corners the step is now 0.0034, 0.0029 and 0.0042 at tt, ss_cold and ff_hot.
