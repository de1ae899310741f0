# Ring: the V2I's vctrl side runs out of drain voltage above 0.9 V

## What failed

The oscillator bench at the typical corner gave a K_vco spread of 75.09 % (band 8, trim 32). K_vco was 245.4,
174.3 and 36.3 MHz/V at vctrl 0.6, 0.9 and 1.2 V at N = 8, and 227.5, 141.5 and 48.9 MHz/V at N = 16.

## Cause

A dc sweep of the V2I with the bias and the ring supply held (1.2 V at N = 8, 1.1 V at N = 16) showed the
vctrl device leaving saturation. The l = 0.3 pfet_01v8 diode held v2i near 0.91 V at N = 8 and 0.87 V at
N = 16, while the native device's source followed vctrl about 0.15 V below it. Its drain-source voltage fell
below its saturation voltage at vctrl of about 0.87 V at N = 8 and 16 (0.15 V against 0.18 V at 0.9 V, N = 8),
and by the same point at the slow corner at 125 C and the fast corner at -40 C. The pair never ran out of its
tail: the vmid side still carried 71 uA of 85 uA at 1.2 V at N = 8. The output's slope was 616, 460 and 98 uA/V
at 0.6, 0.9 and 1.2 V (N = 8), so the fall from 0.6 to 0.9 V is the same squeeze starting, as the drain
voltage fell from 0.37 to 0.15 V. At ss, -40 C and 1.71 V the diode needed about 1.08 V, which left v2i at 0.63 V.

## Fix

The V2I diode, its output and the vmid side's copy are pfet_01v8_lvt at l = 0.7, 40 and 180 units, which hold
v2i at 1.2 to 1.3 V. Three trials on the way were left.

| Trial (typical corner) | K_vco at 0.6, 0.9, 1.2 V, N = 8 (MHz/V) | N = 16 (MHz/V) | Why it was left |
|---|---|---|---|
| lvt diode at l = 0.7, 80 and 400 units, pair and R_deg as before | 290, 278, 216 | 258, 234, 186 | gain near twice the target, 19 % more current at vmid |
| lvt diode at l = 1, 80 and 368 units, R_deg l = 6.3, pair at l = 0.5 | 165, 158, 129 | 150, 137, 105 | spread 25.2 %, from the native pair's threshold rising as its drain voltage fell |
| as above with the pair at l = 0.65, four fingers | 175, 165, 155 | 161, 149, 138 | spread 12.5 %, but the v2i node took 53 % of a 0.8 V step of vctrl in 4 ns at N = 8, against 84 % before |

These figures come from decks of the ring, bias and buffers from their own operating points, as the oscillator
bench reads K_vco. The settling figure comes from the V2I alone with the ring supply held. With 40 and 180 units
at l = 0.7 the same step reached 89 % in 4 ns.

The oscillator bench (schematic of ring, bias and qbuf, trim 32, band 8 for K_vco) then gave:

| Corner | K_vco at 0.6, 0.9, 1.2 V, N = 8 (MHz/V) | N = 16 (MHz/V) | K_vco spread | Drift | Band overlap | Range (MHz) |
|---|---|---|---|---|---|---|
| typical | 172.9, 162.9, 150.6 | 155.4, 142.0, 133.6 | 13.06 % | 1.99 % | 59.82 % | 264.1 to 1121.7 |
| slow | 135.3, 126.7, 114.1 | 118.1, 108.2, 97.8 | 16.21 % | 2.06 % | 47.72 % | 231.9 to 984.0 |
| fast | 217.7, 205.1, 195.2 | 206.7, 187.0, 180.4 | 9.57 % | 2.49 % | 62.24 % | 315.6 to 1310.2 |

At the typical corner the drift of the former design was 1.58 % (N = 16, band 6), and 1.56 % at N = 8 over bands
5 to 7. The lock band at N = 8 moved from 6 to 7, so band 8 is now read as well, and it gives the 1.99 %. Bands
6 and 7 went from 1.56 and 1.42 % to 1.43 and 1.29 %. The model bench at the typical corner gave K_vco of 150.9
to 166.6 MHz/V at the lock points over N = 8 to 16, a bandwidth of 2.983 to 3.332 MHz against 1.453 to 4.311 MHz
before, peaking of 0.402 dB and a hold of 7.058 %. It was not run at the slow and fast corners.
