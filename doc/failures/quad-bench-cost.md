# Quadrature bench: twelve measured cycles and larger steps

## What failed

The quadrature bench took 37 CPU minutes over its 33 runs in the sign-off run on dc5d7ba, where its share is 20.
By hand at the typical corner (30 samples and nominal devices) it took 15.4 CPU minutes, 0.3 to 0.8 a run.

## Cause

Most of a run is its 12.5 ps transient, of which the twelve measured cycles were 15 ns of about 24 ns. The
spacing error of a sample hardly moves from cycle to cycle once vctrl has settled, so most of those cycles
repeat the first few. A larger step does not help: sample 7 read 12.307 ps at 12.5 ps, 12.312 ps at 6.25 ps,
12.619 ps at 13.9 ps and 12.542 ps at 15.6 ps. The edges beat against the time points again, as at 20 ps
(doc/failures/quad-time-step.md), while a smaller step changes nothing.

## Fix

The bench measures seven cycles and needs five whole ones, and keeps 12.5 ps. On the waveforms of the 30 typical
samples, the worst spacing over the first six cycles was within 0.11 ps of that over eleven, the duty cycles within
0.01 %, and samples 7 and 19 stayed over 12 ps.

In the run of 30 samples and nominal devices after the change (quadrature bench by hand, schematic, typical
corner) every figure came within 0.106 ps and 0.01 % of duty of the run just before it, samples 7 and 19 read
12.299 and 12.070 ps, and the 31 runs took 8.0 CPU minutes against 15.4. Nominal devices read 0.233 ps at the
slow corner and 0.225 ps at the fast one, as in the sign-off run on dc5d7ba.
