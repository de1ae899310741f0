# Steps: xtrtol = 7 moves the lock figures by picoseconds

## What failed

The loop with the transistor reference buffer, detector and pump, run with `set xtrtol=7`, showed a lock wander of 1.89 ps at the typical corner. All of it came from one cycle near 960 ns, in which upb fell 1.9 ps late with the detector's inputs unchanged to within 0.1 ps. The same deck run with the default truncation tolerance gave a wander of 0.58 ps and a static phase error of 31.6 ps instead of 29.2 ps.

## Cause

XSPICE devices cut trtol to 1, and xtrtol = 7 restores the looser default. With a 25 ps step bound the looser tolerance likely lets the solver cross a switching edge in too few steps, so the edge time moves by up to 2 ps from one cycle to the next. In this deck the default tolerance was also faster (125 s of CPU against 161 s for 44495 against 42023 accepted points), which suggests that xtrtol = 7 costs more rejected steps here than it saves. This was not traced.

## Fix

None yet. The step decks keep xtrtol = 7 so that they match the whole-loop run. A figure that differs by under 3 ps between two steps should not be read as a circuit effect until it has been checked with the default tolerance.
