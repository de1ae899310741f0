# trim: the DAC current sweep needed gmin stepping at every code under mismatch

## What failed
A mismatch sample of the trim bench took 6 to 10 CPU minutes at the typical corner, against 3.6 for the nominal run. In samples 1 and 2 the two 64-code dc sweeps alone took 4 to 6 minutes, because 127 of their 128 points fell back to dynamic gmin stepping, at about 370 Newton iterations a point. The nominal sweep needed none.

## Cause
The sweep ran on the whole oscillator deck with the ring free. At dc the ring sits at its metastable point, and with mismatched stage devices Newton no longer converged there from the previous point. The bias alone converged in 42 iterations, and so did bias and ring once p0 and n0 were held.

## Fix
The currents are swept in a deck of their own: the oscillator deck without the six buffers and the loads, p0 and n0 held through 10 ohm at the levels where the transient's .ic starts them, and the codes walked in Gray order so that one trim bit changes a point. The bias and the ring come first in both decks, so they draw the same mismatch. The bench checks this on every run: the DAC current at the start of each gain run must match the sweep's within 0.01 of a mean step (6e-4 was seen). The figure of sample 2 stayed at 0.08061 % and the nominal at 0.07853 %, and the sweeps now take 19 to 24 s of CPU. In the 30-sample run one sample (14) still fell back to gmin stepping at all 64 points of its N = 16 sweep, which took 86 s, so the hold does not yet cure every draw.
