Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and the
second set of cases (C1 to C3) came from a later reading of the plan. Each row gives the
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
     - Idle transistor run at tt (``make idle``): 42 toggles in 256 clocks and an fs/4
       amplitude of 0.0034 with the dither on. Calibration not built.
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

Gm_in at 150 uS
---------------

The peak current that gm1 and gm2 must deliver is set by the DAC, which the full scale
ties to Gm_in·V_FS. In the sampled loop (``model/loop.py``) it is about 3.5·I_FS at -6 dBFS
whatever Gm1 and Gm2 are, and a limit just above that peak already cost 1.4 dB of recovered
tone (doc/notes/resonator-clipping.md). With Gm_in at 250 uS the four tails alone would draw
about 0.9 mA. We chose 150 uS, which keeps every tail above its peak within the
supply-current row, at the cost of noise: the node-1 sources are referred to the input
through a smaller Gm_in.
