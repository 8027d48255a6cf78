# Resonance fit biased by a delay

The first fit allowed a complex numerator linear in frequency. With a 50 to 100 ns delay in the response it read Q = 3 up to 9 % high and fc 1.6 % off.

Fix: a numerator quadratic in frequency, which is exact for a far pole and brings both errors under 1.5 % in the same case.
