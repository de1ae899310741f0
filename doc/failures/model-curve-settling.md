# Model bench: tuning curve from one ring start read off by up to 0.6 %

## What failed

To save two ring starts, the lock band's three curve points were tried as one staircase at the typical corner: vmid, then vmid - 0.2 V and vmid + 0.2 V, each read after 4 ns of settling, with vctrl driven through 50 ohm in place of the bench's 1 kohm. At N = 8 in band 8 the staircase read 339.55 and 402.10 MHz where runs from their own operating points read 337.47 and 403.09 MHz, so K_vco came out 4.7 % low.

## Cause

Through 50 ohm vctrl itself settles within half a nanosecond, but the ring's frequency does not. In the cycles from 3 to 12 ns after the step down, the period read 2888.6, 2936.1, 2954.0 and 2951.2 ps. The slow part is inside the ring and bias, and was not traced further.

## Fix

Each curve point and the top trim code still run from their own operating points, as four transients of one ngspice run. All four are read over the same window from 16 ns on, so the trim step compares two readings taken alike (the trim run used to be read from 10 ns and its vmid point from 24 ns).
