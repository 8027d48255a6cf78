# gm1 and gm2 compress within the loop's swing

Design review R19 asks gm1 and gm2 to keep their incremental Gm within 10 % up to 0.65 V differential, 1.5 times the loop's node swing at -6 dBFS. The first cut's 10 % point was 347 mV at tt in the resonator bench, and after the change below it is 350 mV at tt, 339 mV at ss_cold and 355 mV at ff_hot for both transconductors. The review item stays open.

Cause: a degenerated pair with a tail current source is class A, so each side delivers at most its own bias, and the 10 % point comes before the falling side turns off. At 250 uS, 0.65 V asks for 162 uA a side, and the tails give 131 uA a side at tt (262 uA each, measured in the core's operating point) within the supply-current row. At the 10 % point we measured, each side carries 88 uA of signal, two thirds of its bias. Local feedback around the pair only moves that fraction towards one, which would give at most about 0.52 V.

A cell that reuses its current does not fit the supply. Stacking a PMOS pair on the NMOS pair with both gates on the same node needs the NMOS gate-source voltage, the PMOS source-gate voltage, two tail saturation voltages and two degeneration drops within 1.62 V. At ss_cold the resonator bench reads 0.62 V for a gm1 pair device and 0.83 V for a load unit, which leaves about 0.17 V for the rest, while each degeneration half must drop about 0.4 V for 0.65 V of linear range (the range is about the DC voltage across the degeneration). With separate tails instead of the midpoint tail the drop goes away, but the sources then swing 0.3 V towards ground and the tails' noise returns. A PMOS half whose gates are level-shifted or attenuated, or loads that mirror the opposite side's current, would carry signal in the loads but add the noise of the divider or multiply the noise of the mirror diodes. We built none of these.

Fix, within the supply row: the pairs are W=300 L=0.5 lvt devices (the gate area of the former W=150 L=1), whose 2/gm is about 0.65 kOhm against about 0.8 kOhm, and the degeneration halves went from 1.35 to 1.43 kOhm to keep Gm at 250.9 uS at tt (231.5 uS at ss_cold, 277.3 uS at ff_hot). This helps the transistors' share of 1/Gm more than the range. The range itself needs more current and more headroom at once. A stand-alone gm stage in a scratch deck (tails fed from an ideal 10 uA diode, Gm trimmed to about 240 uS) reached 0.57 V with 185 uA a side and 0.70 V with 209 uA a side, about 0.2 and 0.3 mA more for both transconductors. The larger drop across the degeneration halves then left the midpoint tail 6 mV of margin at ss_cold in the first case and took it 19 mV out of saturation in the second, so the pair would also need a lower gate-source voltage or the nodes a higher common mode.

## Second attempt: a regulated follower on each side

Each side of gm1 and gm2 got a sense follower (lvt W=10 L=1 at 5 uA from half a load unit) whose source follows the input at constant current, and a PMOS gain stage (lvt W=20 L=0.5, 2.5 uA sink) that drives the main device's gate, so that the main device's gate-source voltage leaves the transfer. The degeneration halves went to 1.71 kOhm, since the pair's 1/gm no longer counts, and the resistors' share of 1/Gm rose from 72 to 86 %. In a scratch deck that reproduces the resonator bench's transfer (350 mV at tt on the old cell), with no Miller capacitor, the transfer was straight within about 2 % up to a hard knee where the falling side's 124 uA runs out: the 10 % point was 466, 444 and 510 mV at tt, ss_cold and ff_hot. The sizing loop with that tt transfer gave 54.1 to 58.5 dB over three tones, as a linear cell does.

It was not kept. Compensated with 0.8 pF Miller capacitors, the local loops had 50 to 86 degrees of margin with the nodes free, but oscillated with the nodes held as in the bench (-53 degrees). The closed local loop added 9 to 19 degrees of phase to Gm at 2 MHz, far beyond the one or two degrees that the Q code can take up, and the sense devices doubled gm2's differential output noise current at 2 MHz (3.5 to 7.5 pA/rtHz at tt, 4.0 to 12.7 at ff_hot). The cell stayed in a scratch clone and is not in the tree.

## Third attempt: a cross-coupled cancelling pair

Following the linearized transconductor that combines cross coupling and source degeneration (Thandri, Design of RF/IF Analog to Digital Converters for Software Radio Communication Receivers, section 5.4.1), each transconductor got a small pair with its drains crossed (lvt W=10 L=0.5, 21 kOhm res_high_po halves, 5 uA tail) that subtracts about 12 uS and compresses early, with the main halves at 1.36 kOhm, one more tail unit and one more load unit a side. The 10 % point moved from 350 to 388 mV at tt (375 at ss_cold, 392 at ff_hot) and the third harmonic at 0.43 V fell by 3.5 dB, but the incremental Gm was still down 15 to 18 % at 0.43 V, since at 112 uA of signal out of 145 uA a side the main pair's 1/gm has about tripled and a cancelling pair large enough to offset that needs more tail than the supply row leaves. It cost 31 uA at tt, and the node-1 loads fell 19 mV short of saturation in the bench's 0.65 V swing check at ss_cold. It was not kept; the cell stayed in a scratch clone.

## Fourth attempt: an adaptive tail (kept)

Class A runs out because each side's swing is bounded by its share of a fixed tail. The midpoint tail now grows with the input instead. For a weak-inversion pair with side currents I0 + D + i and I0 + D - i, the two 1/gm terms keep their rest value when D = (sqrt(I0^2 + 4 i^2) - I0)/2, which grows like i^2/I0 at first and like |i| later. A small degenerated NMOS pair senses the input (lvt W=4 L=1, 160 kOhm res_high_po between its sources, 5 uA a side), PMOS diodes copy each side's current into a node that sinks 5 % more than that side carries at rest, so only the rising side drives a degenerated NMOS diode, and six copies of that diode add current at the midpoint. The extra current enters at the midpoint, so its noise is common mode, and the same current is mirrored back onto the outputs' node, half a side, so that the CMFB injectors do not have to supply it. The rest tail went from 280 to 250 uA and the loads one unit down, which pays for the extra current.

The resonator bench (`signoff sim signoff/pukres.toml resonator --corner tt,ss_cold,ff_hot --schematic`) reads Gm of 247.0, 228.1 and 273.2 uS, the incremental Gm within -1.9 to +1.7 % up to 0.45 V at the three corners, and the 10 % point at 639, 589 and 667 mV against 350, 341 and 355 mV before. The review's 0.65 V is therefore met at ff_hot only, but the flatness that the SNDR budget asks for (resonator-sndr-budget.md) is met at every corner. The sizing loop with those transfers gives 54.3 to 57.8 dB at tt, 52.8 to 59.2 dB at ss_cold and 47.7 to 56.2 dB at ff_hot over the three tones, against 43.8 to 47.6, 42.2 to 46.3 and 43.1 to 46.3 dB before. The tone bench at tt on the schematic read 0.074 dB of tone error and 0.874 mA of supply, and the noise bench at tt 36.2 nV/rtHz against 35.6 before.

The 10 % point then fell short at ss_cold and tt, and ff_hot expanded by 1.7 % at mid swing. Two causes: the tail copies left saturation on the midpoint's 0.2 V at ss_cold, and at ff_hot the L=1 PMOS copies, at a larger vsd than their diodes, outgrew the knee's 5 % and left 6 to 10 uA of extra current flowing at rest. The PMOS mirrors are now W=8 L=2, the degenerated diodes and all their copies W=2 (same ratios), and the diodes' degeneration 46 kOhm in place of 60. The resonator bench reads Gm of 246.7, 228.1 and 272.3 uS, the 10 % point at 726, 667 and 747 mV, and the incremental Gm within -0.6 to +0.9, -1.2 to +1.2 and -0.5 to +0.2 % up to 0.45 V at tt, ss_cold and ff_hot, for both transconductors. The sizing loop gives 56.1 to 58.7 dB at tt, 53.5 to 55.5 dB at ss_cold and 56.7 to 60.8 dB at ff_hot over the three tones. The tone bench at tt on the schematic reads 0.044 dB of tone error and 0.863 mA of supply, and the noise bench 35.7 nV/rtHz.

Mismatch still decides the flatness. Six samples at tt (`--samples 6`) put the 10 % point between 537 and 745 mV and the incremental Gm as low as -7.6 % on the worse side, against 493 to 661 mV and -8.2 % with the former sizes and the same seeds. The m=6 copies take one draw, which overstates their share. Five samples at ss_cold (`signoff sim signoff/pukres.toml resonator --corner ss_cold --samples 5 --schematic`, commit 2ef96e3) put it between 432 and 685 mV. A larger knee or larger mirror devices would trade flatness at rest against that spread; neither has been tried.

## Fifth attempt: an AC-coupled squarer for the tail (not kept)

On the drawn resonator the fourth attempt is no better than class A at 2 MHz, because its rectifier nodes are slow (doc/notes/adaptive-tail-extracted-speed.md), and its knee is about as small as its mirrors' mismatch. The extra tail current must grow with |v| beyond a knee, from a circuit that has no starved node and whose knee and slope are resistor ratios like Gm's own. With an ideal source in place of the adaptive tail, D = k(sqrt(1 + (v/v0)^2) - 1) with k = 70 uA and v0 = 0.25 V, or a soft rectifier of slope 280 uS beyond 0.2 V, took the third harmonic at 0.43 V from 1.76 % (class A, the same at every corner once the bias follows 1/R) to 0.01 to 0.15 % at the three corners.

In this attempt each transconductor's input drove, through 2.9 pF MIM caps, the gates of a PMOS pair (lvt W=40 L=1.5) with 8.3 kOhm of res_high_po in each source. The gates' DC comes through 1 MOhm from a copy of one side on 5 uA, so each side rested at 5 uA, conducted linearly as its gate falls and cut off as it rose: the sum was flat near rest and grew as |v| beyond a knee of about 0.2 V, with a slope of the copies' ratio over the source resistance. Both sides fed one NMOS diode, whose twelve-times copies (lvt W=120 L=1) formed 120 uA of the 250 uA tail, and a 0.15 copy added to the loads' bias returned about half the average extra current. The coupling caps and gate resistors put the high-pass corner near 55 kHz, under 2 degrees of lead at 2 MHz. The resonator's supply current at rest fell by about 7 uA, because the detector pairs and their mirrors were gone.

The correction followed the corners less well than the fourth attempt's, because part of the knee is the PMOS pair's own weak-inversion 1/gm: at 430 mV the compression on the extraction is +0.6 % at ss_cold and -0.3 % at ff_hot, where +0.8 % and -0.8 % at -40 C and 85 C on a tt schematic are the temperature's share. A squarer wider than its bias copy would cancel most of it (a copy of half the width gave a spread of 0.5 % instead of 0.8 %), but only with a rest current that grows with temperature, which would move Gm and the tuning; we kept the copy matched. The source resistors were trimmed on the extraction, where the gate wiring takes 5 to 8 % of the coupling.

`resonator_hd` on its extraction read a third harmonic of 0.08, 0.13 and 0.12 % at 0.43 V at tt, ss_cold and ff_hot, and at most 0.16 % over three mismatch samples at each corner. The 10 % point moved to a 2 MHz run (`resonator_range`, a 1.0 V drive whose in-phase harmonics give the transfer), because a slow ramp sees the AC-coupled pairs as class A. On that extraction with 12 samples it lay between 655 and 715 mV at tt and between 630 and 680 mV at ss_cold, where three samples stayed under 650 mV. At ss_cold the limit is headroom rather than the correction: with the nodes at 1.0 V and 0.33 V of swing on the falling side, the tail's midpoint falls to tens of millivolts, and the incremental Gm drops 5 % at 0.55 V and 10 % near 0.65 V whatever the tail does. Within the loop's own swing the incremental Gm stayed within 2.4 % up to 0.45 V in every sample. The tone bench on it read -0.08, -0.50 and 0.14 dB at tt, ss_cold and ff_hot and 0.876 mA at tt.

It was not kept. Both sides of each squarer conduct at rest, so a common-mode move of the input node changes their sum as much as a differential one beyond the knee: 2k/R per side, about 1.5 mS into the tail after the twelve-times copies. Through gm1's tail it moves node 2's common mode, and through gm2's squarer and tail that moves node 1's again, in the same direction. With the CMFB loops' 0.2 mS a side this loop has a gain of about 14, and the free resonator and the core's AC fixture at tt left their operating point at once (node 1's common mode swinging from 0.67 to 1.50 V after a 5 uA, 100 ns common-mode kick, against 1.05 to 1.10 V for the adaptive tails of commit 322db10). The CMFB bench's margin read 189 to 196 degrees, a sign that its open-loop measure no longer described the core. In scratch copies of the cell, biasing the squarer sides near cut-off (0.5 uA at rest, a fixed 9 uA into the diode) made the resting core stable at the three corners, but with the input node swinging 0.7 V the same kick latched it, since a conducting side still has twice the rectified slope as common-mode gain; the correction's spread over the corners also grew to 1 %. A squarer that senses the differential voltage alone is what the next attempt needs. In the same scratch copies, cancelling the common-mode response with a third device on the average of the two gates costs 7 to 15 uA a transconductor of rest current, and a DC-coupled degenerated pair ahead of convex PMOS copies (blind to the common mode, and within 0.2 % of its compression over the corners) reached only 0.4 to 0.8 % of third harmonic at the rest current the tail allows. The cell, its layout and notes on three smaller failures met on the way (short-channel tail copies that raised the common-mode latch's gain, a subtracting return that turned on at rest at ff_hot, and the coupling caps' wiring) are kept on the branch adaptive-ac, commit 5958612.

## Sixth attempt: a squarer blind to the common mode (kept)

The fifth attempt's shaping worked on the drawn block; its fault was that each side answered the common mode as much as the swing. In this attempt the two sides of each squarer (lvt W=20 L=1.5, 10 kOhm of res_high_po in each source) and a third device C (lvt W=120 L=1.5, 1.7 kOhm) share one source node, which a copy of two pbias units feeds with 20 uA. C's gate is coupled to both nodes of the transconductor's input, three 0.96 pF units from each, against one unit from its own node for each side, so that every gate takes the same share of a common-mode move; the gates' DC comes through 1 MOhm for a side and 167 kOhm for C, the same corner of about 170 kHz. A common-mode move then shifts every gate and the shared node together and changes no current. A differential swing turns the sides up and down about their 2.5 uA; C's share falls near rest with the square of the swing, beyond a knee the falling side cuts off, and the sum of the sides grows by what C gives up, up to 20 uA when C cuts off. That sum feeds the NMOS diode (lvt W=5 L=1, 5 uA at rest), whose 24 copies (W=120 L=1) form 120 uA of the 250 uA tail as before. The sides' sum never falls below its rest current, so no node is starved. The gate bias copies two sides on 5 uA under 80 kOhm of res_high_po, so that the shared node rests about 0.4 V under vdd and its pbias units stay saturated when the common mode rises.

On the drawn block the source resistors were trimmed from 14 kOhm, the best on the schematic for a first cut whose C was four sides wide, to 10 kOhm with C's in proportion, because the gate wiring takes a few percent of each coupling: that first cut read 0.26 % at tt on its extraction with -0.65 % of compression. On the schematic the trimmed squarer over-corrects and reads 0.33, 0.42 and 0.18 %. `resonator_hd` on the final extraction reads a third harmonic at 0.43 V of 0.099, 0.177 and 0.165 % at tt, ss_cold and ff_hot nominal (the worse of gm1 and gm2), and 0.098 to 0.227 % over three mismatch samples at each corner, the worst at ss_cold. The fundamental's compression at 0.43 V is +0.25 to +0.31, +0.82 to +0.86 and -0.19 to -0.25 % nominal: the correction still moves with temperature, because below the knee the sides are in weak inversion and their 1/gm, a quarter of the degeneration at rest, follows kT/q. `resonator_range` with 12 mismatch samples puts the 10 % point at 630 to 715 mV at tt and 645 to 700 mV at ss_cold, against 410 to 435 and 390 to 420 mV for the fourth attempt on its extraction, and the incremental Gm within 2.6 % up to 0.45 V in every sample; six of the 12 samples at tt and one at ss_cold stay under the 650 mV of design review R19, at 630 to 645 mV. With 5 % smaller source resistors every sample reached 655 mV, but the worst third harmonic rose to 0.255 % at ss_cold, over the row: the correction's spread with temperature leaves no resistor value that holds both with margin, and these resistors keep the row.

The common mode was judged in scratch decks kept out of the tree: an AC run of the resonator with its nodes held, which gives the common-mode transconductance from node 1 into node 2 through gm1's tail, and a transient on the core's AC fixture that kicks node 1's common mode with 5 uA for 100 ns, at rest and with node 1 driven differentially. The transconductance is 66 to 90 uS from 100 kHz to 20 MHz on the schematic, against 93 to 100 uS for the fourth attempt and 512 to 741 uS for the fifth. On the extraction the kicked core returns to its operating point at tt, ss_cold and ff_hot, at rest and with node 1 swinging up to 0.41 V, as the fourth attempt's does. With node 1 swinging, node 1's common mode ripples more than with the fourth attempt (0.70 to 1.18 V at ss_cold with 0.41 V of swing, against 0.91 to 1.20 V with 0.58 V), because the tail's extra current at twice the input frequency is handed back to the drains' node only on average, through the loads' bias. A return of the extra current beyond a knee, from a half copy of the squarer diode against a pbias copy, made no difference at these swings in a scratch copy and was left out.
