# StrongARM hysteresis through the SR latch

Driven directly, the NAND SR latch loaded the two StrongARM outputs unequally, depending on the state it held. That gave about 20 mV of hysteresis at the preamp outputs, and the comparator followed the previous bit for node-2 inputs up to about 3.5 mV.

Cause: the latch's input capacitance differs between its set and reset states, and the StrongARM resolves on that imbalance when the input is small.

Fix: two equal inverters on each StrongARM output, ahead of the latch, so both outputs see the same load whatever the latch holds.
