# pbias copies: a regulated diode that the core's operating point could not find

The pbias copies carry less than IBIAS: with a pbias unit into 1.0 V, as the resonator's common-mode reference, 0.978, 0.942 and 0.998 of IBIAS at tt, ss_cold and ff_hot (gmin bench, pbias_copy).

Cause: mostly the NMOS unit under the pbias diode, not the diode. At ss_cold the diode needs 1.37 V of source-gate voltage, which leaves its NMOS unit 0.25 V of drain-source against 0.79 V on the nbias diode, and that alone costs about 5 %. The PMOS side adds about 1 % for its 1.37 V against the copies' 0.62 V.

Attempt: the pbias unit's drain was taken off its gate. A standard NMOS follower from the drain made pbias, a 2 pF capacitor on the drain set the loop's dominant pole, and an lvt cascode with its gate at the ibias pin (nbias plus V_ref) held the NMOS unit's drain 0.2 to 0.35 V below nb. The copies then carried 0.988, 0.975 and 0.999 of IBIAS. A 20 mV supply step settled without overshoot at all three corners. But at ss_cold the core's operating point needed source stepping in every one of eight code settings of the qtune deck and fell back to a transient operating point in three. One mismatch sample of qtune failed on it, and the noise bench at ss_cold did too until the follower was changed from lvt to standard. Nodesets inside the cell did not help.

Outcome: pbias is the plain diode again, behind a 2 MΩ and 5 pF filter like nbias, which takes the bias block's noise share from 5.1 to 2.0 nV/rtHz at tt. The copies carry what they did before (0.978, 0.942 and 0.998 of IBIAS), so the resonator's reference resistor needs no change. A regulated diode needs a form that converges in the core without help, which we have not found yet.
