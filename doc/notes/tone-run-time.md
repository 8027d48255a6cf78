# Tone transient too slow at a 0.5 ns step limit

With the internal time step limited to 0.5 ns, the 640-clock transient of the core took 14.6 min at tt.

Fix: a 2 ns step limit (printing every 0.5 ns) and KLU. The first 10 us took 44 s against 113 s, the recovered amplitude moved by 0.01 dB, and the whole tone bench with its trim search takes 7 to 8 min a corner.
