# Short tail copies let the core settle in the common-mode latch

With the first cut of the AC-coupled adaptive tail, whose copies of the diode were lvt W=60 L=0.5 and carried half of each tail at rest, the core's operating point at ss_cold (the AC fixture benches/core_ac.inc, schematic) landed with node 1 at 0.64 V and node 2 at 1.41 V, and the resonator bench's copy of it with node 1 at 1.49 V and node 2 at 0.52 V. Both are the resonator's common-mode latch (doc/notes/power-up-latch.md). The class-A core of commit 322db10 settles at 1.03 and 1.00 V there.

Cause: the latch is a common-mode loop through both transconductors, and its gain grows with each tail's output conductance. Half of each tail was now short-channel lvt devices at 0.1 to 0.3 V of vds, whose output resistance is several times lower than that of the W=16 L=2 tail units they replaced, so the loop's gain rose and the two CMFB loops no longer held it down.

Fix: the copies and their diode are L=1 at twice the width (W=120 and W=10), the same current density and saturation voltage, with twice the output resistance. The operating point then lands at 0.96 and 0.95 V at ss_cold, and the diode node's pole moves from about 250 to about 100 MHz, which still keeps the phase lag at 4 MHz near the coupling's lead.

In the sixth attempt (doc/notes/resonator-linear-range.md) the diode is W=5 at 5 uA and its copies stay W=120 L=1, the same density and output resistance.
