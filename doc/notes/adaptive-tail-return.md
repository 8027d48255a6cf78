# Returning the adaptive tails' extra current

The extra tail current flows out of the transconductor's output node, and the old adaptive tail mirrored a copy of it back onto that node so that the CMFB injectors, with 40 uA of range, did not have to supply it.

The first return for the AC-coupled tail compared a quarter of the squarer diode's current against a half-size copy of one squarer side biased as the squarer, and fed the difference through a PMOS diode to 24 times its size on each output. It was meant to be off at rest with a 28 % knee, but at ff_hot it carried 0.2 uA at rest, which the outputs multiplied into 5 uA a side and 20 uA of supply. The NMOS copy sat at 1.8 V of vds against its diode's 0.54 V and grew by its drain-induced lowering, while the half-size PMOS, left with 0.1 V across it once the return diode's gate rose towards the supply, fell into triode and could not supply the comparison current.

Fix: a small copy of each squarer diode now adds to the loads' bias current, so every load unit grows with the tails' extra current. The loads' common gate holds tens of pF, so only the average passes, and its noise reaches both sides of each node alike. A copy of 0.29 of the diode, with the nbias share of the bias cut to 4 uA, returned about the whole average extra current, but it tied 60 % of the load bias to the squarer's rest current, which follows the supply through the squarer's vsd. The load bias then read 9.7, 7.4 and 12.3 uA at tt, ss_cold and ff_hot against 10.1, 9.1 and 11.5 uA before, and at ss_cold the injectors had to supply 22.5 uA, which the degenerated CMFB pair only reaches 80 mV below its reference. The copies are now 0.15 of the diode and the nbias share is a full-width unit (W=4 L=2.9, 7 uA); the load bias reads 10.1, 8.7 and 11.9 uA, and the node common modes 1.03, 1.00 and 1.06 V for node 1 at tt, ss_cold and ff_hot (core AC fixture, schematic). About half of the average extra current is returned; the injectors take the rest, 5 uA a side at the loop's swing.

These figures are the fifth attempt's. In the sixth the diode is W=5 at 5 uA, and the copy stays W=1.45 L=1, 0.29 of the diode, so that it carries the same 1.5 uA at rest.
