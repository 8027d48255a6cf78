# Common-mode offset of 35 to 80 mV in the first CMFB

The first loads were sized to supply the whole tail current (13 units of 10 uA), and the CMFB injectors were meant to add 10 uA at balance. The node common mode ended 35 mV above the reference at tt and 78 mV above it at ff_hot.

Cause: the loads ran 3 to 4.5 % above the tails, because the load bias replica and the nbias mirror see other drain voltages than the loads and tails do. The injectors then had to fall to 4.6 uA, which drove the error amplifier far off balance.

Fix: the loads supply about 88 % (12 units on node 1, 11 on node 2) and the injectors, at 4:1 to the error-amplifier diode, supply the remaining 16 uA. That need came out within 1 uA at every corner. The error amplifier got 5 kOhm of source degeneration to hold the phase margin above 80 degrees.
