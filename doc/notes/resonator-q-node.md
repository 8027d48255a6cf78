# Q control step spread over the corners with the Q pair on node 2

With the cross-coupled pair and its triode bits on node 2, the 1/Q step per code was 1.7 times larger at ss_cold than at ff_hot (0.0038 against 0.0022 at the lowest codes), and code 31 barely reached negative damping at ff_hot.

Cause: a conductance on node 2 enters 1/Q through omega0 C1 / Gm^2, which follows the square of the resistor spread and the capacitor spread, while the triode conductance does not follow either.

Fix: the Q pair moved to node 1, where a conductance enters 1/Q through 1 / (omega0 C1) alone (about 11 % over the corners). The largest step is now 0.0024 to 0.0028 at the three corners.
