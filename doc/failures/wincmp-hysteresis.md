# wincmp: threshold followed the held decision

## What failed
With the set-reset NAND pair straight on the StrongARM outputs, the hi threshold came out at
1.0073 V when vctrl ramped up from below, and the lo comparator did not flip anywhere in a
0.79 to 0.81 V ramp, at the typical corner.

## Cause
The held state sets which NAND input has a conducting stack under it, so the two latch outputs saw
different capacitance and the latch favoured the decision it held.

## Fix
Two equal inverters now sit between the latch outputs and the hold stage (NOR gates then, NAND gates
since the latch's outputs rise to decide), so both latch outputs see the same load in either state. Both
trip points now lie within 0.92 mV of the ladder's levels on either slope of vctrl at typical.
