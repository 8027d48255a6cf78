# Common-mode reference low at ss_cold

With 100 kOhm under the pbias unit, the reference came out at 0.976 V at tt, 0.941 V at ss_cold and 0.996 V at ff_hot in the core, where 1.0 V was meant.

Cause: the pbias copy runs at 0.6 to 0.8 V of source-drain voltage, while the bias block's pbias diode has 1.3 to 1.4 V, so channel-length modulation loses 2 to 6 % of the current.

Fix: the reference resistor is 104 kOhm. The node common mode now sits between 0.95 and 1.08 V over the corners. The loss is still corner-dependent because it comes from the bias block's diode voltage.
