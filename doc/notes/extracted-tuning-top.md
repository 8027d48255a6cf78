# Top of the tuning range lost at the slow RC extreme after extraction

On the schematic, code 0 sat at 2.163 MHz with res and cap high at 85 C (ff and ss). With both blocks extracted the tuning_ends deck puts it at 2.009 MHz (ff, 1.98 V) and 2.013 MHz (ss, 1.62 V), against the 2.15 MHz of tune_top. At the locked corners the row still holds (2.210 MHz at ss_cold).

Cause: the bank's differential capacitance at code 0 is 1.83 pF extracted against 0.30 pF on its schematic without wire loads, most of it the top-plate buses and straps over the array, and the resonator's own wiring adds about 1.1 pF to C1 as seen at the centre (resonator_q at tt, 20.79 against 19.72 pF on the schematic). Magic also counts the MIM's top-plate metal over its bottom plate, about 5 % of every unit. The tuning arithmetic left about 1 % of margin at the slow extreme.

Not mended. Taking 1.5 pF off the fixed C2 would put code 0 back near 2.16 MHz, but the steps grow with it, and tune_step at ss_cold (7.59 kHz extracted) would pass 8 kHz. The bank's top-plate wiring has to shrink first (shorter buses, the n2p and n2n buses off the array), then C2 can follow. Listed as crossing_tune_top_slowrc.
