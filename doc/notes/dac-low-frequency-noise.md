# Low-frequency noise of the DAC tails

The noise row is white noise at 2 MHz from .noise with the DAC static. The tails' noise near DC also matters, because the bit stream multiplies it. The drive is I1·d(t), so a relative error ε(t) in the tail current is a gain error, and a tone of amplitude A in the bit stream carries it to 2 MHz as sidebands of A·ε, on both sides of the tone.

A .noise run of the node-1 tail current alone (tt, bias block fed with the platform current as in the core fixtures, nodes at 1.0 V, bit static, 57.8 uA of tail) gave:

| Frequency | Tail current noise (pA/rtHz) | Relative to the tail (1/rtHz) | Largest parts |
|---|---|---|---|
| 10 kHz | 143 | 2.5e-6 | iref from the bias block 130, common-mode reference unit and diode 54, gate filter resistor 17, tail reference 15 |
| 100 kHz | 4.5 | 7.8e-8 | gate filter resistor 2.7, common-mode reference 2.1, tail units 2.0 |
| 2 MHz | 1.77 | 3.1e-8 | tail unit resistors 1.30, tail units 1.19 |

So the density at 10 kHz is about 80 times (38 dB) the white density at 2 MHz. Integrated from 1 kHz to 20 kHz the relative noise is 4.7e-4 rms (-66.6 dB), as it was with the previous undegenerated tails (158 pA/rtHz at 10 kHz, nearly all of it iref). At -6 dBFS (100 mV peak at the input) that is about 47 uV rms of noise within ±20 kHz of the tone, against about 6 uV for 30 nV/rtHz of white noise over the same 40 kHz. Most of it comes from iref, which the bias block sets, and it is not in the noise row.

These densities were taken with the DAC's own reference chain, which has since been replaced by the bias block's iref, and they have not been run again on the present cells.
