# Start-up calibration (pukres_cal, not built yet)

The calibration logic trims the capacitor code and the Q code after reset so that the noise notch sits on 2 MHz. It is not built yet. This page holds the rules it must follow, so that they are not lost before it is written.

## Sequence

Reset must be held until the analog core has settled, at least 100 us after the supply is up: at power-up the bias filters pass the resonator through a common-mode latch for about 30 us (doc/notes/power-up-latch.md). After reset the logic holds Q code 0, turns the dither on and measures each code over 128 settling clocks and eight 256-clock dumps. Each dump demodulates the bit stream at fs/4 into I and Q through a CIC3 window before squaring. It sweeps the 16 values of capacitor bits 8 to 5, then 32 fine codes around the coarse minimum, then the 32 Q codes, then the 32 fine codes again at the chosen Q. Fine and Q codes come from a parabola fit over the energies. The Q code is the first code on the damped side at least 0.0015 in 1/Q from the fitted zero, which is the rule the transistor tone bench already uses (`pukres.measure.pick_q_code`).

## Rules from the design review

| Case | Rule |
|---|---|
| R1 | A dump with no bit transition is invalid and marks the code as worst. |
| C1 | A dump whose bits mostly alternate (1, 0, 1, 0) is invalid in the same way. At rest and Q code 0 the loop can lock into that pattern, which reads as almost no fs/4 energy and so as a perfect notch. The calibration dither must be larger than the lock margin at 2 MHz. The behavioural loop (`python3 model/loop.py idle --q 25`) locks into alternating bits with no dither. |
| C2 | The second fine pass is centred on the first fine pass's result, also when that result lies at the edge of its window. The number of codes and the calibration time stay the same. |
| C3 | A recalibration input repeats the fine sweep around the held codes. The datasheet states the temperature change after which it must be asserted. At +514 ppm/K the resistors move by 3.1 % between 25 and 85 C, which moves the notch by about 60 kHz against a 10 kHz half band. |
