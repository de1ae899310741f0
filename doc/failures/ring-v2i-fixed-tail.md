# Ring: V2I with a tail of its own

## What failed

The first V2I with a fixed tail (200 uA a side from iv2i, common part taken back out by a matched sink,
low-threshold output mirror of 5 at l = 0.5) gave on the oscillator bench at the typical corner a drift of
23.5 % at N = 8 (band 13, 375, 408 and 471 MHz at -40, 27 and 125 C) and 6.5 % at N = 16. A staircase at band 8
gave K_vco of 379, 353 and 299 MHz/V at vctrl 0.6, 0.9 and 1.2 V at N = 8, and 296, 281 and 243 MHz/V at N = 16,
twice the target.

## Cause

The common part cancels only while the output mirror copies its diode exactly. With the ring supply held at
1.3 V and N = 8, the l = 0.5 output (2.5 x 200 uA by then) gave 471, 522 and 591 uA at -40, 27 and 125 C, and
595 uA at 1.0 V against 337 uA at 1.6 V, because its drain sits near the ring supply while the diode's sits at
its own vsg. The sink that takes the common part out holds its current, so the difference went into the ring
and followed temperature. The gain was high because the pair no longer steers fully within the range and the
output diode no longer flattens it, so the full 5 G reaches the ring.

## Fix

The output mirror is l = 1 (481, 500 and 522 uA in the same deck) and its ratio 2.5, which halves both the
common current and the gain. The oscillator bench at the typical corner then gave a drift of 2.29 % (N = 8,
band 8 and N = 16, band 6), and a band 8 staircase with a 16 ns settle gave K_vco of 179, 180 and 154 MHz/V
at N = 8 and 143, 144 and 125 MHz/V at N = 16 (spreads of 9.9 and 9.2 %). The slower output node that l = 1
brings is in ring-v2i-output-settling.md.
The same design missed the drift row at the fast and slow corners and the overlap row at the slow corner, so
it was withdrawn (ring-v2i-common-part-drift.md).
