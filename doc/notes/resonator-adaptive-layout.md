# Drawing the AC-coupled adaptive tails

Three layout failures met while redrawing the resonator for the AC-coupled adaptive tails, each found by signoff's LVS or DRC on `make gds`:

- The twelve coupling caps were first drawn as two more rows of the C1 and C2 field. Every field unit brings its plates to m5 at the same two x positions of its column and runs down to the buses, so the wires of a column must carry one pair of nets; mixed with C1 and C2 they shorted node 1 to node 2 and to the squarer gates. The coupling caps now sit in a block of their own over the PMOS rows, two rows half a column apart so that one row's wires pass between the other's terminals, with buses of their own below the block. That block first overlapped a bypass cap's bottom plate by a micron, which shorted a squarer gate to cm1, and was moved 3 um right.
- The gate bias chains (4 x 1 MOhm of res_high_po) first went into the tail row with 27 um segments. The row grew 14 um taller, the tap strips moved away from the tail fingers, and Magic reported N-diffusion 15 um from a P-tap (LU.2) in the middle of the 15-finger tail cell. They now go in the adaptive PMOS row, which had room, with the well as their body (vdd in the schematic).
- In that row they sat 0.24 um from the N+ tap columns, under the 0.525 um that rpm.3 asks; the row's gap is 1.2 um.

For the sixth attempt's squarer (doc/notes/resonator-linear-range.md) each row of coupling caps holds eight units, a side's one unit at each end and C's six between, and starts beside the spines; the bypass caps moved 10 um up and the field's buses with them, so the longer rows pass under them. One more failure met there:

- The squarer diode became one finger at 5 uA, and the other half's diode finger was first kept as a dummy with its drain and source on vss. LVS counted it as a device with its gate on the diode's net, one more than the schematic holds. The other half is now a cell of twelve fingers, all tail copies.
