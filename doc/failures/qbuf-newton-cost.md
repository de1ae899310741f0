# qbuf: Newton cost at the fast corner

## What failed
At ff, 1.89 V, -40 C one qbuf driven by a ring-like pair took 6.9 Newton iterations per time point with 256 rejected points over 40 ns (4.2 at typical). Six of them more than doubled the run time of the whole transistor loop.

## Cause
Stepping the transient one time point at a time showed one point per cycle costing about 100 iterations, always during an output edge. Removing the dummy NAND on the unused DCVSL side, or loading its output with 5 fF, brought the count back to 3.7, so the unloaded dummy output, which switches within a few ps at that corner, was the main trigger. The two cross-coupled inverter levels and the long chain of small gates behind the level shifter added the rest (5.5 iterations per point with the dummy loaded).

## Fix
The level shifter now drives the ring-select NAND directly and a wide NAND drives the output, three stages in all. The duty cycle is set by the threshold of the select NAND and by followers on the level shifter instead of by regenerative inverter pairs. The dummy NAND carries the same gate load as the real one. The one-qbuf deck now takes 3.7 iterations per point at fast and at typical, with 96 and 0 rejected points.

## Later
With the mirror load the a side no longer swings like b, so the dummy NAND on it came out. The Newton cost of
the present qbuf at the fast corner has not been measured.
