# Band bank too strong

## What failed
With 18 fF units the band bank spanned 5.8 to 1 in frequency, and the step from band 0 to band 1 was 17.7 %, against steps under 7 %.

## Cause
The fixed capacitance of each ring node (about 85 fF then) was small next to the bank, and the ring's frequency falls faster than 1/C because the supply node moves with the load.

## Fix
The delay cells were enlarged (see the note on the ring tail) and the unit went to 2.3 um x 2.35 um (about 11 fF). The bank now spans about 2 to 1, and the largest step (band 0 to 1) is 6.2 % at the typical corner.
