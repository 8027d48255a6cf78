# CMFB margin misread on a loop with right-half-plane poles

The cmfb bench read each margin as 180 degrees plus the continuous phase (`cph`) at the first falling unity crossing. That reading holds only for a loop with no right-half-plane poles of its own. On the extracted core, node 2's loop with the bank off behaves as such a loop: its continuous phase rises through 180 degrees while |T| is well above unity, as a common-mode mode of the two nodes that is unstable with node 2's loop open and node 1's closed would make it, and it crosses unity at 2.0 to 2.2 MHz. At tt the former deck read `cph` as +232.5 degrees there and the margin as 412.5, kept the bank-on figure (89.6) for node 2 and reported node 1's loop (66.1 degrees) as the worse one; CI's figures of 69.8 and 61.2 at ss_cold and ff_hot are node 1's loop too, which the new reading gives to a tenth of a degree. The true distance from -1 at that crossing is 48.4 to 55.4 degrees, so at ff_hot the row held by 3.4 degrees, not 16, and a fall under 45 would not have been seen. On the schematic the same loop crosses near 8 MHz with no cut left of -1 and reads 81 to 83 degrees, which is why the reading served before the blocks were drawn.

Fix: the deck writes the three loop gains from 1 Hz, below the loops' lowest pole, so the locus starts on the real axis, and `tools/post.py cmfb` reads them with `pukres.measure.loop_margin`. The margin is the angle between the locus and -1 at each unity crossing, taken from the wrapped phase, and the worst crossing is kept. Cuts of the real axis left of -1 are counted and printed (`left_cuts1`, `left_cuts2_bank0`, `left_cuts2_bank1`), because where the locus passes left of -1 the margin alone does not show that the closed loop is stable. A loop gain that never reaches unity is refused, not read. tests/test_cmfb.py runs the bench on a toy core whose node-2 loop has a right-half-plane pair and crosses unity 50.5 degrees from -1. The former reading gave 70.1 degrees there (the toy's node-1 loop).

The runs at the crossings of records/crossings.toml on the drawn core give a margin under 45 degrees at ff, 1.98 V, -40 C with res and cap low, and no margin at ss, 1.98 V, -40 C, where the AC operating point falls into the common-mode latch (signoff/pending, crossing_cmfb_margin).
