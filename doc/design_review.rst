Design review
=============

The plan was reviewed against the specification before any circuit was drawn, the
second set of cases (C1 to C3) came from a later reading of the plan, the third (R12 to
R19) from a review of the first transistor cut with runs on its netlists, and R21 from a
review of the drawn core with long transistor runs (R20, from the same review, is not
covered here yet). Each row gives the
failing case, how bad it is, what we changed, and the run that covers it. A row whose
covering run has not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the input at rest the node-1 DAC current reaches node 2 at DC with positive
       loop gain, so the bit stream sticks at one value and the fs/4 energy is zero at
       every code.
     - Blocks tone, sndr, cal_loss
     - DC block (series MIM, res_high_po bias, corner near 80 kHz) at the preamp input.
       A dump with no bit transition is invalid in calibration.
     - Idle transistor runs at tt, ss_cold and ff_hot (idle bench): 46, 42 and 46 toggles
       in 256 clocks and an fs/4 amplitude of 0.0031, 0.0031 and 0.0024 with the dither on.
       Calibration not built.
   * - R2
     - Dither injected into a resonator node is not noise-shaped and raises the in-band
       floor to about -44 dBFS.
     - Blocks sndr, cal_loss
     - The dither pair steers into the preamp load (``dp``, ``dn``), which the loop shapes
       like quantization noise. With ``dith_en`` low the leg is switched off.
     - DAC bench: the dither leg moves the comparator by 30 to 46 mV referred to node 2
       and touches no resonator node. The model's detector check is not built.
   * - R3
     - A plain 256-clock integrate-and-dump lets shaped out-of-band noise through its
       sidelobes, so detune barely moves the energy.
     - Blocks cal_loss
     - CIC3 window before squaring.
     - Not built (calibration logic).
   * - R4
     - The single lowest of 32 noisy estimates at low Q lands anywhere within about
       ±40 kHz.
     - Blocks cal_loss
     - Coarse, fine, Q, then fine again at the chosen Q; codes from a parabola fit.
     - Not built (calibration logic).
   * - R5
     - Picking the Q code by the minimum and backing off a fixed count leaves the loop
       undamped in one run of ten.
     - Can leave the loop undamped
     - Fit 1/Q against the code and take the first damped code at least 0.0015 from the
       fitted zero.
     - The tone bench's trim search uses this rule (``pukres.measure.pick_q_code``); rows
       q_step and q_reach. Calibration not built.
   * - R6
     - A DAC budgeted at 0.7·I_FS reads -6 dBFS as -2.2 dBFS.
     - Blocks tone
     - I1 follows from the full-scale definition, 0.96·Gm_in·V_FS.
     - Row tone_tt (0.13 dB at tt). The first transistor run read 6.1 dB high because the
       DAC was sized for twice its differential drive (doc/notes/dac-drive-convention.md).
   * - R7
     - A DAC current from IBIAS alone lets full scale move with the transistor share of
       1/Gm_in.
     - Degrades tone margin
     - DAC unit current from a one-fifth gmin replica driven by IBIAS·R_ref.
     - gmin bench: the DAC drive over 0.96·Gm_in·V_FS is 0.99, 0.94 and 1.02 at tt,
       ss_cold and ff_hot. Row tone at every corner (0.13, 0.17 and 0.17 dB on the
       schematic).
   * - R8
     - gm2 clips at its tail current while the one-bit DAC drives the resonator with a
       full-scale square wave every clock.
     - Blocks tone
     - Tails sized above the peak. We found the peak scales with I_FS and not with Gm1 or
       Gm2, so Gm_in was lowered to 150 uS (see below).
     - gm2 transfer in the resonator bench (incremental Gm down 10 % at 347 mV at tt); rows
       tone_tt and tone.
   * - R9
     - Weights 0.70 and 0.10 give a peak NTF of 3.3 and lose SNDR.
     - Degrades sndr
     - Weights 0.45 and 0.25.
     - DAC bench: I2/I1 = 0.555 at every corner. Row sndr needs the model.
   * - R10
     - At ss_cold and 1.62 V the half-degeneration drop leaves the gmin tail 70 mV.
     - Degrades ss_cold margin
     - Degeneration between two tails, node common mode 1.0 V, input common mode 0.9 to
       1.0 V.
     - Operating-point report at ss_cold (``make op``): every strong-inversion analog
       device saturated, smallest margin 57 mV. The resonator's transconductors later got
       one tail at the midpoint of a split degeneration for noise (0.19 V of DC across
       each half), and their tails keep 87 and 104 mV there; tone at ss_cold holds.
   * - R11
     - The noise table left out the node-2 referral ω0·C1/Gm1.
     - Degrades noise margin
     - Per-corner noise with the referral.
     - Row noise at every corner. It is missed (43.6 nV/rtHz at tt after two attempts,
       doc/notes/bias-filter-noise.md and doc/notes/resonator-tail-noise.md) and stands in
       the pending list.
   * - C1
     - At rest and Q code 0 the loop can lock into alternating bits. Calibration then reads
       almost no fs/4 energy and takes the locked code for the notch.
     - Can misplace the notch
     - Calibration dither sized above the lock margin, and a dump of mostly alternating
       bits is invalid like one without transitions.
     - ``python3 model/loop.py idle --q 25`` locks into alternating bits with no dither.
       The transistor idle run at tt did not lock (toggle share 0.17). Calibration not
       built; the rule is in doc/calibration.md and the case in the pending list.
   * - C2
     - A noisy coarse decision can leave 2 MHz outside both fine windows.
     - Can lose 5 dB of SNDR
     - The second fine pass is centred on the first pass's result, even at a window edge.
     - Not built (calibration logic); the rule is in doc/calibration.md and the case in
       the pending list.
   * - C3
     - Warming after start-up moves the notch by about 60 kHz while done stays high.
     - Loses about 17 dB of SNDR
     - A recalibration input that repeats the fine sweep around the held codes, and a
       stated temperature step after which it must be asserted.
     - Not built (calibration logic); the rule is in doc/calibration.md and the case in
       the pending list.
   * - R12
     - The slowest RC product is res and cap high at 85 C, not at -40 C, and the fastest
       is res and cap low at -40 C. At the slow extreme code 0 sat near 2.05 MHz.
     - Blocks tune_top and tune_bottom at crossings of the ranges
     - Bank unit 8.25 um (71 fF differential a LSB), fixed C2 7.8 pF, C1 19.3 pF, so the
       fixed capacitance is about 135 LSBs and the range spans a frequency ratio near 2.15
       (doc/notes/tuning-rc-extremes.md). The tuning sweep runs from 0.8 to 4.5 MHz.
     - Crossings record (``make crossings``, doc/crossings.md): code 0 at 2.164 MHz and
       the largest in-band step 7.85 and 7.77 kHz with res and cap high at 85 C (ff and ss),
       code 511 at 1.837 MHz with res and cap low at -40 C (both skews, from the
       tuning_ends deck, because the full sweep ran past 30 minutes there). Run again with
       both blocks extracted, code 0 falls to 2.009 and 2.013 MHz at the slow extreme, and
       at ff, -40 C the AC operating point lands in the resonator's common-mode latch; both
       stand in signoff/pending. At the locked corners the extracted core holds the rows
       (tune_top 2.210 MHz and tune_step 7.59 kHz at ss_cold).
   * - R13
     - At codes far from 2 MHz and Q code 0 the loop locks into short periodic patterns
       with no fs/4 content, and the lock carries over from code to code.
     - Blocks sndr and cal_loss
     - Calibration dither of about three DAC units and a rule that rejects exactly periodic
       dumps, both in the calibration logic.
     - None yet: the calibration logic and the idle runs at the 16 coarse codes belong to
       the behavioural model and logic, which are not built.
   * - R14
     - The sizing loop integrated the resonator by explicit Euler, adding -0.0245 to 1/Q.
     - Undermined the Gm_in and tail sizing
     - model/loop.py advances the linear part by its matrix exponential.
     - Ring-down tests in tests/test_model.py (Q of 25, 200, 1000 and -200 within 0.5 %).
       The clipping analysis was run again (doc/notes/resonator-clipping.md): the peak stays
       at 3.4·I_FS, so Gm_in stays at 150 uS.
   * - R15
     - With the triode gates at vdd the zero-damping code moved by about 2.4 codes per
       100 mV of supply.
     - The resonator could go undamped after calibration
     - Switched res_high_po Q units, each bit two halves with its switch at the sources'
       common mode, so the Q step follows Gm (doc/notes/resonator-q-supply.md).
     - ``qtune`` at tt: the fitted zero-damping code is 16.3, 15.4 and 15.0 at 1.7, 1.8 and
       1.9 V, and 14.6, 15.4 and 16.5 at -3, 27 and 57 C, so the code picked at 1.8 V and
       27 C (14) stays damped. At the crossings the zero lies between code 9.9 and 29.4, and
       q_step reaches 0.0048 with res and cap low at -40 C. On the extracted resonator,
       q_step is at most 0.0038 over 3 samples at the locked corners, after the Q switches
       were placed between their resistor halves (doc/notes/resonator-q-code-coupling.md). The recalibration rule belongs to
       the calibration logic, not built.
   * - R16
     - The DAC drive over Gm_in spread by 4.9 % (sigma) over mismatch.
     - Tone fails on silicon, about one part in twelve at ss_cold
     - IBIAS itself through R_ref, a large replica of the new gmin at 3/10 of its current,
       one degenerated mirror into six iref units that are the DAC's own degenerated unit,
       and the DAC's tails on iref directly (doc/notes/full-scale-mismatch.md).
     - Row dac_full_scale_spread of signoff/pukres.toml, 12 samples through the DAC cell
       itself: 0.56, 0.61 and 0.53 % at tt, ss_cold and ff_hot against 1 %.
   * - R17
     - The supply-current row measures the analog core only; the logic at 8 MHz adds about
       0.2 uA a flip-flop.
     - supply_current can fail once the logic exists
     - Clock gating at done, and the logic's power added to the row's figure.
     - None yet: no calibration logic. The analog core draws 0.862 mA at tt, which leaves
       38 uA for the logic.
   * - R18
     - Per-device .noise put half the noise power in tails and overhead and a fifth in the
       loads; trimming overhead alone could not reach 30 nV/rtHz.
     - noise cannot be met by trimming overhead alone
     - Third attempt: a midpoint tail in gmin, degenerated DAC tails and iref, degenerated
       CMFB injectors, filtered bias nets. The floor is in doc/notes/noise-third-attempt.md.
     - Row noise: 35.6, 35.0 and 34.8 nV/rtHz on the schematic and 36.2, 35.7 and 35.3
       with the resonator and bank extracted, missed and pending. The noise bench prints
       each block's share (noise.gmin_nv and so on) and every device's in its run folder.
   * - R19
     - gm1 and gm2 compress within the loop's own swing (10 % point 347 mV against a
       node-2 peak near 0.4 V).
     - Blocks sndr on the model and costs SNDR on silicon
     - Adaptive midpoint tails after three cells that did not serve (wider pairs, a
       regulated follower, a cross-coupled cancelling pair): incremental Gm within 1.2 %
       up to 0.45 V and the 10 % point above 0.65 V at every corner. Mismatch moves the
       10 % point down to 537 mV in six samples at tt, so the finding stays open in
       signoff/pending (doc/notes/resonator-linear-range.md).
     - Resonator bench: 10 % points 726, 667 and 747 mV at tt, ss_cold and ff_hot (350,
       339 and 355 before). The sizing loop with the measured transfers
       (``make sndr_budget``, doc/notes/resonator-sndr-budget.md). Transistor SNDR at tt
       (``make sndr``), README.
   * - R21
     - The adaptive tails that linearize gm1 and gm2 work on the schematic and not on the
       drawn resonator: their rectifier nodes drive 230 to 270 fF of wiring through a
       46 kOhm diode and lag the swing at 2 MHz. The resonator bench missed it because it
       took the transfer from a slow ramp on the schematic.
     - Blocks sndr on the transistors; a model fed from the ramp would read several dB
       better than the circuit
     - A 2 MHz distortion bench and row in the resonator's own configuration, the 10 %
       point and the sizing loop's transfers from a 2 MHz run on the extraction. The
       adaptive tails were redrawn around a squarer that is AC-coupled to the input and
       blind to its common mode, with no starved node (doc/notes/resonator-linear-range.md,
       sixth attempt); the fifth attempt, AC-coupled but not blind to the common mode, made
       the core's common mode unstable and was not kept. C1 and C2's fixed part shrank by
       the squarer's coupling caps.
     - Before, on the extraction of commit 322db10: ``resonator_hd`` read 1.90, 1.86 and
       1.64 % at tt, ss_cold and ff_hot (0.19 to 0.20 % on the schematic), and
       ``make resonator_range`` a 10 % point of 410 to 435 mV at tt and 390 to 420 mV at
       ss_cold over 12 samples. After, on the redrawn resonator: ``resonator_hd`` 0.099,
       0.177 and 0.165 % nominal and 0.098 to 0.227 % over three samples a corner (row
       hd3_2mhz, met); ``make resonator_range`` 630 to 715 mV at tt and 645 to 700 mV at
       ss_cold over 12 samples (resonator_linearity, pending). Transistor SNDR on the extraction and the schematic at
       2.004 and 2.000 MHz (``make sndr``), README.
   * - R22
     - Margins read as 180 degrees plus continuous phase dropped node 2's loop at code 0,
       whose phase rises past 180 degrees.
     - Hid cmfb_margin
     - Angle from -1 at unity; cuts left of -1 flagged.
     - cmfb bench: 52.5, 55.4, 48.4 degrees.
   * - R23
     - The documents asked only for 10 uA at ibias; the full scale tracks res_high_po unless
       IBIAS is a voltage over res_high_po.
     - Fails tone and q_reach
     - Bias nets table states how the platform makes IBIAS.
     - Every bench's platform bias.

Gm_in at 150 uS
---------------

The peak current that gm1 and gm2 must deliver is set by the DAC, which the full scale
ties to Gm_in·V_FS. In the sampled loop (``model/loop.py``) it is about 3.5·I_FS at -6 dBFS
whatever Gm1 and Gm2 are, and a limit just above that peak already cost 1.4 dB of recovered
tone (doc/notes/resonator-clipping.md). The loop that gave these numbers integrated by explicit
Euler (R14); run again with an exact update, it puts the peak at 3.4·I_FS, so the choice stands.
With Gm_in at 250 uS the four tails alone would draw
about 0.9 mA. We chose 150 uS, which keeps every tail above its peak within the
supply-current row, at the cost of noise: the node-1 sources are referred to the input
through a smaller Gm_in.
