# DAC tail dip at the bit transition

With a 1 um pull-up in the bit and bitb drivers, the two switch gates crossed at 0.69 V and the node-1 DAC tail node dipped to 0.53 V on every transition, so the tail units briefly left saturation.

Cause: both switches were nearly off at the crossing, and the tail capacitance discharged into the tail.

Fix: 2 um pull-up against a 0.42 um pull-down. The crossing moves to about 1.15 V, one switch is on before the other turns off, and the dip stays within 0.2 V at tt.
