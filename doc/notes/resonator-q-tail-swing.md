# Q-pair tails left saturation under the node swing

With W=4 Q-pair devices, a quadrature swing of 0.225 V a side on both nodes (ss_cold, 1.62 V) took the Q-pair tails 38 mV below their Vdsat at the peaks, and 10 mV below at tt.

Cause: at 10 uA the W=4 lvt pair needed about 0.6 V of gate-source voltage, so its sources sat near 0.35 V and followed the node down by the full swing.

Fix: W=20, deeper in weak inversion, lifts the sources by about 50 mV. The same swing check then leaves the tails 23 mV (ss_cold) and 64 mV (tt) above Vdsat.
