# Resonator damping too large for the Q code range

The first cut had Q of 13 to 14 at Q code 0 before any enhancement, so 31 codes of at most 0.0025 in 1/Q could not reach negative damping.

Cause: the node output conductance was about 9 uS a node. The CMFB sense resistors (100 kOhm) gave 5 uS of it, and short-channel input pairs (L=0.5) and loads (L=1) the rest.

Fix: sense resistors of 500 kOhm with a 0.1 pF bypass each, input pairs at L=1 (W=150) and loads at L=2 with 22 kOhm degeneration a unit. Q code 0 now gives Q of 19 to 22 and code 31 gives -42 to -141 at the three corners, with the core's other blocks in place.
