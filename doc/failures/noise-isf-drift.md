# Noise budget: ISF fit on a settling ring

## What failed

With the revised ring and bias, the first budget at the typical corner gave L(1 MHz) = -95.4 dBc/Hz for the ring, against -104.3 dBc/Hz for the first ring. Its impulse sensitivity came out 2.6 times larger in rms, and the fit of the kicked run left up to 2.3e-3 of a cycle (2.8 ps) between the edges and the fit, against 5.6e-5 before.

## Cause

The revised ring's period falls from 1243.9 ps to 1228.6 ps over the first hundred cycles of the run, and most of that in the first forty. The fit then used one cubic in edge index for the drift of the whole run plus a step at each kick, and a settling of that shape does not follow a cubic, so the misfit went into the kicks' steps.

## Fix

Each kick's delay is now fitted on its own, from the settled edges of the two stretches on either side of it, with a cubic drift and a step at every kick in that window. On the same kicked run the ring gives -104.6 dBc/Hz and a misfit of 1.3e-4 of a cycle, and a synthetic record whose period settles by 1.2 % with a time constant of 40 cycles gives the ISF to within 1.1 % of its amplitude (tests/test_noise.py). On the first ring the change moved L(1 MHz) by at most 0.3 dB.
