# Ring: the nfet plate keepers let the ring drift for a microsecond after a band change

## What failed
The sign-off run of the ring with nfet keepers (w = 0.42 um, l = 8 um, gate on vsink) gave at the slow corner a
lock wander of 49.3 ps and a static phase error of 339 ps, both once met; the phase error fell from 100 ps to
-540 ps after the pump's release and crept back through the whole 1 us run. At the typical corner the loop
wandered 122 ps in the last ten cycles.

## Cause
The loop bench starts in ctrl's reset band 8, and ctrl's register writes switch to the lock band about 90 ns
before the pump is released. A copy of the slow corner's pre-run deck with the pump held off (ring, bias and
dividers as in the loop, 450 ns) showed the ring still speeding up long after the switch: 802.5, 805.1, 806.4,
806.9 and 807.2 MHz at 100, 150, 250, 300 and 400 ns. The plates of the units that turn off start at vss; the
ring node drives them below vss, the switch's junction and reverse channel clip the low peaks, and the plate's
mean level climbs until the keeper's 1.2 to 2.8 Mohm drains what is clipped. On the 88 fF unit that takes about
a microsecond. The loop sees a 0.6 % frequency step spread over that time, and with R C1 = 1.1 us its phase
tail outlasts the run.

## Fix
The keeper is now a pfet from each bottom plate to vdd, gated by the unit's own band bit: it conducts only while
the switch is off, so it draws no current, and it holds the off plate at vdd, where the swing keeps the switch's
junction reverse biased. The same pre-run copy with pfet keepers of w = 0.42 um and l = 1 um read 829.4, 822.0,
821.4 and 821.2 MHz at 100, 125, 150 and 175 ns after the start at the slow corner, and 821.2 MHz to within
0.01 % from 175 to 450 ns; at the typical corner it held 805.7 MHz to within 0.02 % from 150 ns.

The keeper's size trades settling against load. Oscillator decks at N = 16, band 6, vctrl 1.03 V, switched in
from band 8 and held 60 ns, gave:

| Keeper | Typical, settled | Slow, settled | Settling |
|---|---|---|---|
| w = 0.42, l = 1 | 801 MHz | 693 MHz | about 30 ns (typical), 45 ns (slow) |
| w = 0.42, l = 0.15 | 760 MHz | 657 MHz | about 6 ns |
| w = 1, l = 0.15 | 691 MHz | 598 MHz | about 6 ns |

A channel only a few times the largest unit's 2.3 kohm reactance at 800 MHz partly switches the off unit in,
so l = 1 stays, and ctrl's six cycles after each band step, and the 90 ns between the band write and the
pump's release in the loop bench, cover its settling.

## A second failure from the same cause
The loop bench's tuning runs started in band 8 and measured the lock band 4 ns after switching to it, before
its plates had settled, and read it up to 1.7 % fast: at the typical corner band 6 read 807.2 MHz at 1.10 V in
the bracket run and 814.1 MHz at 1.03 V in the refine run. Those runs now start in the lock band, so its plates
sit at their operating point from the start.
