# Quadrature bench: spacing error moved by 1 ps at 20 ps steps

## What failed

The first quadrature runs used the oscillator bench's step bound of 20 ps (62 steps a cycle at 800 MHz).
At the typical corner, band 5 and vctrl = 0.95 V (808 MHz), the four spacings moved by up to 1.4 ps from one
cycle to the next in a pattern that repeated about every seven cycles, and the worst deviation from T/4
read 1.25 ps against 0.61 ps for the same deck at 10 ps and at 5 ps.

## Cause

The solver took every step at the bound, so the placement of the time points around each clock edge beat
against the period. Fitting a cubic through four points around each crossing gave the same spread, so the
error is in the solution and not in the interpolation of the crossing. A tighter truncation tolerance
(trtol = 1) at 20 ps cost 1172 rejected points in 30 ns and still moved the spacings by up to 0.26 ps from
the 5 ps run.

## Fix

The measured run takes 12.5 ps steps (100 a cycle). Its spacings vary by under 0.05 ps from cycle to cycle
and stay within 0.2 ps of the 5 ps run, whose worst deviation it reads 0.1 ps low, for about 50 s of CPU
over 30 ns. The search runs, which only set the band and vctrl, keep 20 ps.
