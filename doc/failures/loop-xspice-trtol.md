# Loop bench: XSPICE devices tripled the run time

## What failed
The whole loop ran at about 5 s of CPU per simulated ns, so 1 us would have taken about 85 minutes.

## Cause
With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"). The steps fell to about 8 ps on average, against the 25 ps bound.

## Fix
`set xtrtol=7` in the deck's control section keeps the usual truncation control; the 25 ps bound still
holds. A 20 ns test ran 2369 time points at trtol 1 and 896 at 7. The block-by-block step 2 moved by up to
2.4 ps between the two settings.
