# Tone transient three times longer on the extracted resonator

With the drawn resonator's extraction in place of its schematic, the first 64 clocks of the tone transient at tt took 106 s against 34 s on the schematic, and the whole tone bench 15 min against 6.

Cause: Magic's extraction, as signoff writes it, keeps every drawn finger and unit as a device of its own. The resonator's 62 schematic devices (m=28 tails, m=12 loads, ten-finger pairs) became 201 transistors, 26 of them shorted dummies, and 60 MIMs. The 2,128 wiring capacitors cost only 13 % of the time.

Fix: tools/merge_parallel.py merges devices of one model and size on the same nets into one with m (a flipped finger joins its group, since source and drain are alike to the model), gives a merged MIM mult = m, and drops shorted dummies. It keeps every wiring capacitor. The modulator's configuration simulates this netlist (`extracted` in signoff/pukres.toml), and signoff checks that it matches the schematic and keeps Magic's capacitance. The same 64 clocks then took 51 s. A merged device takes one mismatch draw for all of its fingers, so it is also given mult = m, which the kit divides that draw by: the spread of the whole equals that of its fingers drawn apart. Before that, a merged gm pair took the draw of a single 30 um finger. The resonator's own configuration simulates the merged netlist too, because the 2 MHz distortion bench took 24 minutes a run on the unmerged one.
