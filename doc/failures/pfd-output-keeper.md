# pfd: lagging output never reached the rail

## What failed
With up and upb (and dn and dnb) taken from a pass gate and an inverter and held together by a
cross-coupled keeper on the outputs, the output that fired second rose in 90 to 200 ps (20 to 80 %)
and reached only 1.4 to 1.6 V before the reset pulled it down. Its pulse was 20 to 25 ps shorter than
that of the output that fired first, and the up/upb crossing skew was 16 to 27 ps.

## Cause
The keeper held the pass-gate side at its old level until the inverter side had switched, so the
pass gate fought it through the whole edge, and the pump switch gate on the output made that slower.

## Fix
The pass gate and the inverter now drive only the gates of two matched final inverters (1.5/4), and
the keeper is gone. Edges at the outputs are 20 to 30 ps and the crossing skew is 4 to 6 ps at typical.
A smaller effect of the same kind is still there (see the detector's gain near zero offset in the
bench output).
