# Model bench: detector gain that moved with the time step

## What failed

The detector and pump gain near zero phase at N = 16 (typical corner, vctrl at vmid) read 1.17 in a run with a 20 ps maximum step and offsets of -40 and +40 ps, and 1.52 in another 20 ps run with the offsets in a different order. Runs at 10 ps and 5 ps gave 1.51 to 1.53.

## Cause

Offsets of 40 ps change pulses of about 144 ps, so a few picoseconds on a pulse edge move the cycle's charge by a tenth or more. At 20 ps the step control does not hold the edges that closely. This was not traced further, because the cure is the same.

## Fix

The gain run takes at most 5 ps steps. To pay for it, the gain is measured at N = 8 and N = 16 only and interpolated linearly in N between them. An earlier run at 10 ps steps, at all five ratios, gave 1.560, 1.554, 1.551, 1.541 and 1.530, within 0.005 of a straight line.
