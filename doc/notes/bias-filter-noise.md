# Bias filter resistors dominated the noise

The first noise run gave 72.8 nV/rtHz at tt, with 43.5 nV of it from the bias block.

Cause: nbias and iref were filtered by 20 kOhm and 1.8 pF. Above the corner the filter resistor's own noise at the gate falls only as sqrt(4kT/R)/(wC), about 40 nV/rtHz at 2 MHz, and iref sets every DAC tail, whose current reaches the nodes differentially because the DAC is steered to one side.

Fix: 2 MOhm and 5 pF on both nets (corner 16 kHz). The same run then gave 58.3 nV/rtHz, with the resonator's tails now the largest part.
