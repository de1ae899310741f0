# Ring: V2I output node settles in several nanoseconds

## What failed

With the V2I output mirror at l = 1 (w = 16, 280 units on v2i), a band 8 staircase at the typical corner with
the tuning runs' 4 ns settle gave K_vco of 110, 189 and 161 MHz/V at vctrl 0.6, 0.9 and 1.2 V at N = 8 and 87,
156 and 133 MHz/V at N = 16, a spread of 28 and 30 %. The same staircase with a 16 ns settle gave 179, 180 and
154 MHz/V at N = 8.

## Cause

The diode's gm at 150 to 250 uA drives about 4500 um2 of gate, so a step of vctrl reaches the ring with a time
constant near 5 ns. A held-supply deck stepping vctrl from 0.9 to 0.55 V had 61 % of the change after 4 ns
and 89 % after 10 ns; at l = 0.5 and w = 8 it had 97 % after 4 ns. The 4 ns settle of the staircases, made for
band changes, reads a value short of the static one after a large vctrl step.

## Status

Open, with the fixed-tail V2I withdrawn (ring-v2i-common-part-drift.md). The pole near 30 MHz costs about 10 degrees at a 5 MHz loop bandwidth. A shorter mirror settles faster
but copies its diode less well over the ring supply and temperature (l = 0.5 moved the common part by
-10 and +13 % over -40 to 125 C against -4 and +4 % at l = 1), which the drift row cannot afford.
