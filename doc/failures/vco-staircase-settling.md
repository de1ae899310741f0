# Oscillator bench: band edges read before the ring settled

## What failed
The oscillator bench's staircases stepped vctrl between 0.5 and 1.3 V in every segment and read each segment
4 ns after the step. At the typical corner (by hand on 4c96ef7) N = 8, band 15 at 0.5 V read 265.31 MHz from
periods of 3610, 3749 and 3790 ps, while the ring settles at 3808 ps (262.6 MHz). Every 0.5 V segment read
fast, by 0.2 to 1.9 % and by 5 % at N = 8, band 0, which followed the start in band 8 at 0.9 V. Every 1.3 V
segment read slow, by 0.1 to 0.6 %. The bench also cost 23.9 CPU minutes at typical.

## Cause
After a step of vctrl the ring's frequency takes 10 to 15 ns to settle (doc/failures/model-curve-settling.md).
A band step settles fast when it only switches units in. A unit switched out starts with its plate at vss and
settles as its keeper charges it (doc/failures/ring-plate-keeper-slow.md). A walk through every band at
N = 16, 1.3 V and at N = 8, 0.5 V with 18 ns a band (by hand at typical) read within 0.05 % of the settled
value 4 ns after a unit was switched in or unit 0 was switched out. After unit 1 was switched out it read
0.1 to 0.3 % off at 4 ns, and after unit 2 about 1 %, still moving at N = 8 after 15 ns.

## Fix
Each staircase now holds vctrl and walks the bands in reflected Gray order from the operating point at band 0,
so every step switches one unit and the larger units are switched out at most once or twice. The first
version waited 4 ns after a step that only switched units in, and 6, 10 or 16 ns after one that switched
out unit 0, 1 or 2. That held at typical, but at the slow corner, N = 8 and 0.5 V, single steps held for 40 ns
(by hand) read 0.05, 0.06 and 0.3 % fast in those windows: the keepers are slowest there. The bench now waits
6 ns, or 8, 14 or 24 ns, after which those steps read within 0.05 % of their settled period.

With these settles the bench (by hand on 7aa62b7) reads f_low 262.60 / 229.23 / 314.42 MHz
and f_high 1121.39 / 981.19 / 1313.94 MHz at typical / slow / fast. The band overlap
rose from 60.39 / 48.39 / 61.50 % to 62.09 / 58.39 / 62.58 %. The former N = 16
staircase, run again at slow, read band 0 at 0.5 V 2.2 % fast right after the start in band 8, which had set
the 48.39 % of bands 0 and 1. The bench costs 16.7 / 14.8 / 21.6 CPU minutes at typical / slow / fast.
