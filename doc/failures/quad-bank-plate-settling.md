# Quadrature bench: spacing error still settling after the start-up kick

## What failed

With the ring whose switched-off band plates are held by a long nfet (w = 0.42, l = 8) gated from the
V2I sink node, the quadrature error fell through every measured run, from 5 ns after the start to its
end at 32.5 ns:

| Corner | Band | First cycle | Last cycle |
|---|---|---|---|
| typical | 5 | 10.2 ps | 4.5 ps |
| slow | 2 | 11.3 ps | 6.5 ps |
| fast | 10 | 7.1 ps | 1.5 ps |

The period shortened by 0.02 to 0.04 % a cycle, so at the slow corner the measured run averaged
804.6 MHz, 0.6 % above its search, and the bench stopped. Three mismatch samples at typical read 4.4,
12.8 and 19.6 ps, each falling through the run (19.6 to 16.0 ps in the worst). The ring before that
change, with the plates held by their switches alone, read 0.67 ps at typical and held within 0.11 ps
from cycle to cycle.

## Cause

A 120 ns run of the slow deck at 20 ps steps, probing the band bank of stage 0, shows the off plates
starting apart (-0.08 V on the p side and +0.04 V on the n side of unit 0) and charging towards about
0.25 V over 100 ns. The spacing error followed them down (11.4, 5.2 and 2.3 ps at 6, 46 and 115 ns) and
the period fell by 1.5 %. The kick that starts the ring leaves the plates unequal, and the long nfets
are too weak to bring them together within the run. Why the earlier ring at typical did not show it
was not traced.

## Fix

The keepers are now pfets from each bottom plate to vdd, gated by the unit's band bit, which hold an off plate
at vdd so that the swing never clips on the switch's junction (doc/failures/ring-plate-keeper-slow.md). In a
copy of the loop's pre-run deck the ring then held its frequency to within 0.02 % from 150 ns after the start.
The quadrature bench has not been run again on that ring.
