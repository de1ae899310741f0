# wincmp: no decision near the levels when cold at low supply

## What failed
With the window levels taken from the bias's ladder and the clock through the reference path, the wincmp bench
found the former comparator deciding far from its levels in the cold half of the ranges (schematic, by hand).

| devices, temperature, supply | hi sets / clears, from vhi | lo sets / clears, from vlo |
|---|---|---|
| tt, ss and ff, 27, 125 and -40 C at their corners' supplies, 125 C at 1.71 and 1.89 V | within 1.2 mV | within 1.2 mV |
| tt, -40 C, 1.89 V | +47.7 / -40.0 mV | within 1.2 mV |
| ss, -40 C, 1.89 V | +125.9 / -89.0 mV | -17.2 / +27.5 mV |
| tt, -40 C, 1.71 V | never sets | -110.8 / +178.2 mV |
| ff, -40 C, 1.71 V | never sets | -61.6 / +108.9 mV |
| ss, -40 C, 1.71 V | never sets | never sets |

At ss, -40 C, 1.71 V neither latch toggled: dp and dn stayed at vdd through every evaluation, and the hold stages
kept their power-up state. The tracker could then never step the trim up, and a hold stage that powered up set
would step the trim one way to its end.

## Cause
The preamp's diode-connected pfet loads hold its outputs one pfet V_GS under vdd, about 0.5 V at -40 C and
1.71 V against 0.75 V at the slow corner. The latch's minimum-length nfet input pair, whose source is the clocked
tail at ground, barely conducted from there, so within the half-cycle evaluation it resolved only a large input,
or none. The hi preamp's tail draws more current near vhi than the lo one near vlo, so its outputs sat lower and
that side failed first. The bench ran only at the three sign-off corners, with ideal levels of 1.0 and 0.8 V,
where the outputs sit higher.

## Fix
The latch now takes the preamp outputs on a pfet input pair of 2/0.15 under a pfet tail switched by the inverse
of clk, with cross-coupled pfets and nfets and nfet resets to ground. The same inverter buffers feed a NAND hold
stage, because the latch's outputs now rise to decide. The pair sees about the V_GS of the diode loads, so it
conducts at every crossing. The wincmp bench is judged by the rows window_threshold and window_threshold_ranges
(at most 10 mV), at the three corners and at -40 and 125 C with 1.71 and 1.89 V at each corner's process. The
new latch reads within 1.1 mV everywhere, with a kickback of at most 0.17 mV on vctrl.

The first runs of the new latch at a 0.5 ns step flipped decisions within 4 mV of the level at 125 C. At 0.05 ns
they were right, so this was the integration, and the bench now runs with trtol = 1, which gives the figures of a
0.1 ns step.

The loop bench at typical (by hand, schematic) met every loop row with the new latch. Its settling run read a
lock wander of 2.695 ps against 0.381 ps with the former latch, because one fb edge of the last ten sits about 2 ps
off its neighbours and the pump's pulse follows it. The comparator's step on vctrl at that cycle was under 0.1 mV,
and the edge was not traced further.
