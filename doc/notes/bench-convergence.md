# Slow operating points in the resonator benches

The tuning sweep took 243 s at ss_cold against 40 s at tt, and the first gm2 transfer (a DC sweep over 201 points) took 248 s at ss_cold.

Cause: at ss_cold every operating point of the core needed dynamic gmin stepping. Each AC analysis repeats the operating point, and so does every point of a DC sweep. Direct Newton converged once the bias nets (nbias, pbias, iref) started near their values.

Fix: the decks set .nodeset on the node common modes, the bias nets (as a linear function of vdd, fitted to tt, ss_cold and ff_hot), the load gate and the CMFB control nets. The gm2 transfer became a 100 us transient ramp, whose capacitive current is under 1 nA. The tuning sweep now runs in 70 to 82 s through signoff, and the resonator bench in under 10 s.

The command benches hit the same problem, and a nodeset on a net that a stand-in fixture did not have stopped a run with a syntax error. The nodesets now live in one file, benches/core_nodesets.inc, which both core fixtures include. A net renamed in a block must be renamed there too, or every core bench slows down or fails.
