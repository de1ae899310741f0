# qbuf: no output at the lowest ring swing

## What failed
A version of the level shifter with 2 um cross-coupled pfets kept the duty cycle within 1 % over the corners, but at the slow corner with N = 8, band 15 and vctrl = 0.5 V (ring swing 0.93 V) its output stayed high.

## Cause
The 4 um input nfets, driven by only 0.93 V, could not pull a node down against a fully on 2 um pfet.

## Fix
The cross-coupled pfets are 1 um, and 1 um nfet followers lift the rising side from the opposite input, which also takes the contention off the falling side. With a 300 MHz input at the slow corner the qbuf switches down to 0.82 V of swing and stops at 0.80 V, the same limit as the earlier design. With the ring at N = 8, band 0 and vmid at the slow corner (0.97 V swing, 678 MHz) clk0 runs at 49.7 % duty.

## Later
The cross-coupled pfets gave way to a pfet mirror load, which switches where the two input currents cross
(doc/failures/qbuf-fast-hot-swing.md).
