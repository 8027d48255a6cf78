# Tone transient too slow at a 0.5 ns step limit

With the internal time step limited to 0.5 ns, the 640-clock transient of the core took 14.6 min at tt.

Fix: a 2 ns step limit (printing every 0.5 ns) and KLU. The first 10 us took 44 s against 113 s, the recovered amplitude moved by 0.01 dB, and the whole tone bench with its trim search takes 7 to 8 min a corner.

With the squarer's adaptive tails (doc/notes/resonator-linear-range.md, sixth attempt) the tone transient became slow again: on commit ceaf61d the three corners ran out of signoff's 25 minutes in the signoff run, beside two long SNDR runs, and the tt run alone was still in its transient 14 minutes after its trim search, against 4 to 5 minutes before. The cause has not been found; the squarer adds 128 res_high_po segments, 16 MIMs and four gate nodes that are held only by caps and 1 MOhm or less. Not fixed: the tone bench's time budget is 40 minutes until it is.
