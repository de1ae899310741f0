# bias: off ring legs leak into vbnn at 125 C, so the drift follows the process

## What failed
The oscillator bench on the schematic gave a drift of 3.16 % at the slow corner (N = 8, band 3: 434.6, 439.4 and
425.5 MHz at -40, 27 and 125 C) and 3.54 % at the fast corner (N = 8, band 10: 432.7, 437.7 and 448.2 MHz), against
1.01 % at typical. At 125 C the ring fell at ss and rose at ff.

## Cause
Operating points of the bias with the ring at vmid showed that the mix itself does not follow the process: the falling
current is within 1 % of 2.35 uA at all three corners, but the N = 8 ring current fell by 26.6 % from 27 to 125 C at
ss and by only 21.4 % at ff. At N = 8 the switched ring legs are off, their pfets stay on and hold the switch drains
near vdd, and the l = 0.15 switches leak into vbnn. At ff and 125 C this added about 10 % to the N = 8 ring current
(64.5 uA with the short switches, 58.0 uA with l = 0.5), at typical 2 % and at ss 0.5 %. At N = 16 every switch is
on, which is why N = 16 drifted less.

Two attempts that kept the short switches, estimated from operating points and the ring's measured gain (3.0 to
3.8 % of frequency for 3 uA at 125 C), did not reach 3 %: the best recount of the existing legs gave 3.4 %, and
moving the cold booster's turn-off colder (xbc_src w = 5 and 6) gave 4.2 % and 6.2 %, because the booster's
turn-off temperature follows the beta multiplier's current, which spreads by -11 % and +17 % over the corners.

## Fix
The ring switches are l = 0.5, and the fixed legs were recounted with the ring's measured gain: 15 falling units
instead of 16, 23 booster units instead of 21, and half a rising unit added. With the bench's drift function alone
(same decks, bands 5, 3 and 10 at N = 8 and 5, 2 and 9 at N = 16) this gave 1.38 and 1.02 % at typical, 1.35 and
1.42 % at slow, and 2.00 and 1.86 % at fast (N = 8 and 16).

With the start-up change that followed (four times the reference currents, doc/failures/bias-mirror-gate-settling.md)
the same runs gave 1.29 and 1.06 % at typical, 1.83 and 1.40 % at slow, and 2.04 and 2.46 % at fast. At the fast corner
and 125 C the copy on vcq now carries 2 % more of the falling current, probably because the leakage of the standby
switch on vcq is the same against four times the copy's current.

The pump's switches (xsw_0 to xsw_2) are still l = 0.15 and leak into vbnp the same way at N = 8 and 125 C.
