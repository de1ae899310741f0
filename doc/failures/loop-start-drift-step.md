# Loop bench: the start drift at fast read the time step, not the ring

## What failed
After the bias's start-up repair the loop bench at the fast corner printed start_drift_ps = 0.762, over the
row's 0.5 ps a cycle, where the sign-off run on d772013 had read 0.326. The twin's eight fb periods before the
release were 19996.75, 19996.15, 19997.32, 19993.70, 19997.25, 20000.33, 19996.81 and 19997.73 ps.

## Cause
Single fb periods scatter by several ps at the 25 ps step. The same twin deck with the bias of d7d9ac1 in
place of the new one read -0.961 ps a cycle, and the new deck rerun with a 12.5 ps step read 0.042 ps a cycle,
its periods before the release holding between 19995.49 and 19996.45 ps (by hand, ngspice on the bench's own
twin deck at the fast corner). Linear and cubic interpolation of the fb crossings differ by under 0.6 ps, so
the scatter is in the simulated edges. At the fast corner the ring runs at 800 MHz with the sharpest edges, and
the 25 ps bound leaves about 50 steps a cycle. The earlier figures at fast were met by the luck of which five
periods fell before the release.

## Fix
The twin and the pumped transistor runs take a 12.5 ps step (PAIR_STEP in model/loop.py), and so do the
bracket and refine runs that find the lock voltage. The behavioural settling run and the whole-loop run keep
25 ps. The row and its definition are unchanged.

With the finer step in the pair alone, the twins' periods held within 1 ps before the release (start drift
0.038 / 0.081 / 0.021 ps at typical / slow / fast), but the ring ran at 20009.6, 19981.0 and 20020.5 ps against
the lock point read at the tuning runs' 20 ps step. At slow the twin then drifted by -18 ps a cycle, its error
crossed zero within the ten cycles, and the bench stopped on a model correction away from zero (-9.99 ps).
So the lock voltage is now read at the pair's own step.

## Status
See doc/design.rst (Sign-off run) for the loop bench's figures and cost with the finer step.
