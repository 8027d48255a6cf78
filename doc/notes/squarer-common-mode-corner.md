# The common-mode-blind squarer's first cuts latched the core

Two first cuts of the sixth attempt's squarer (doc/notes/resonator-linear-range.md) left the core's common mode worse than the fourth attempt's, found with the scratch common-mode decks that the note describes (schematic, core AC fixture).

- C's gate was coupled by two units from each node, four times a side's cap for a device four sides wide, but its gate bias resistor was kept at 500 kOhm from the fifth attempt's sizing, so its coupling corner sat near 80 kHz against the sides' 170 kHz. Below a few hundred kilohertz a common-mode move then reached C and not the sides, and the common-mode transconductance from node 1 into node 2 read 322 uS at 100 kHz, against 93 to 100 uS for the fourth attempt. A 5 uA, 100 ns kick on node 1's common mode left the core in the resonator's common-mode latch at ss_cold, node 1 at 1.52 V and node 2 at 0.27 V. Fix: C's gate resistor is the sides' 1 MOhm scaled by the ratio of the caps (167 kOhm on three units a node), the same corner. The transconductance then reads 66 to 90 uS from 100 kHz to 20 MHz, and the kicked core returns to its operating point at the three corners, also on the extraction.
- In that cut C was also four sides wide at 1.5 times their current density, with its resistor scaled to match. Its share fell short of 15 uA by 2 uA at tt, the diode rested at 5.5 uA, the tail 12 uA above its 250 uA, and node 2 rested at 0.91 V against 1.0 V. Fix: C is six sides wide at their density, with a sixth of a side's resistor, so the split is a ratio of like devices.
