# Capacitor bank weights lost through m on a subcircuit

The first bank used one cell subcircuit per LSB and gave each bit its weight as `m=k` on the cell's instance. In AC the thermometer unit (m=64) added 28 fF and the 32-LSB bit 40 fF, against 66 fF for the LSB alone.

Cause: ngspice does not pass an `m` given on an instance of our own subcircuit down to the kit's subcircuits inside it (the MIM and the switches), although `m` directly on a kit instance works.

Fix: the cell takes its weight as a parameter `k` and puts `m={k}` on every device. A bench of the bank alone then gave 66 fF for the LSB, 2.11 pF for the 32-LSB bit and 4.23 pF for a thermometer unit.
