# Tone read 6.1 dB high: DAC sized for twice its drive

The first transistor tone runs read the -6.02 dBFS input at an amplitude of 1.01 to 1.02 of full scale at all three corners (6.1 to 6.2 dB high).

Cause: the DAC's tails were sized at I1 = 28.8 uA and I2 = 16 uA. A steered pair of tail I pulls I from one side while the common-mode sources give I/2 to each, so the differential drive in the convention of the block interfaces is I/2. Full scale needs a drive of 0.96·Gm_in·V_FS = 28.8 uA. A behavioural loop with ideal blocks and the same half drive read 1.003, so the transistors were not the cause.

Fix: 18 and 10 unit cells (tails of 57.6 and 32 uA). The block interfaces now state the drive and the tail apart.
