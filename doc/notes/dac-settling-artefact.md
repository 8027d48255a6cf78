# False settling tail in the DAC bench

With trapezoidal integration at a 50 ps step limit, a switch that was off showed 1.5 uA decaying over about 30 ns, while its channel current was zero.

Cause: trapezoidal ringing on the switch's junction capacitance, not a current in the device. It disappears at a 10 ps step or with gear.

Fix: method=gear in the DAC and comparator benches.
