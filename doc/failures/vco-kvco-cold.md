# K_vco spread when cold at the slow corner

## What failed
The oscillator bench now reads K_vco at -40, 27 and 125 C at each corner's process and supply, as it reads the drift and the swing margin. At the slow corner (ss, 1.71 V) the spread over N = 8 and 16 and vctrl 0.6, 0.9 and 1.2 V rose from 16.40 % at 125 C alone to 26.98 % over the three temperatures, against 25 % (oscillator bench by hand on 0aa6a4e). The point that sets it is N = 16 at 1.2 V and -40 C, 85.6 MHz/V against a mean of about 117 MHz/V. At 0.6 V the same setting gives 134.1 MHz/V, so the curve bends down hard above 0.9 V when cold.

## Cause
The V2I's vctrl-side native device runs out of drain voltage when cold. On the oscillator deck at the slow corner (N = 16, band 8, trim 32, node voltages averaged over 20 ns of a running ring, by hand on 31272ed), the low-threshold diode holds v2i at 0.91 V at -40 C, against 1.03 V at 27 C and 1.19 V at 125 C, because its source-gate voltage grows to 0.8 V when cold at 1.71 V. At vctrl = 1.2 V the native device's source sits at 0.76 V, so it has 0.15 V of drain voltage for a gate overdrive of about 0.44 V and works in triode, and the V2I's gain falls. At vctrl = 0.6 V it still has 0.61 V. At 125 C the same point has 0.31 V. At the ss, -40 C, 1.71 V crossing the former sweep, at that temperature alone, had read 25.88 % on db262a7.

## Fix
Not fixed yet. The best candidate so far (attempt 9 below) met every oscillator row at the three corners and at the cold crossing, but broke the loop bench's start drift at the slow corner, so it is not in the design. It made the V2I pair half as wide (w = 3, four fingers at l = 0.65), and the V2I's low-threshold diode, its vmid-side copy and its output mirror 60, 60 and 270 units at l = 0.8 (the same 4.5 ratio). The narrower pair runs at a larger overdrive, so its sources sit 70 mV lower, and the lower current density in the diode lifts v2i by about 17 mV. At the slow corner, -40 C, N = 16 and vctrl = 1.25 V the native device then has 0.21 V of drain voltage against 0.12 V (0.926 V on v2i, 0.719 V on src1). The longer output copies its diode more closely while the ring supply moves with temperature, which is what the first attempt lacked. The drift fell at typical and fast and rose by 0.2 % at slow.

The oscillator bench by hand on 288fe2a (the candidate, one corner at a time), against the clean-clone run of .ci/run on 31272ed:

| Row | Before (31272ed), typical / slow / fast | After (288fe2a), typical / slow / fast |
|---|---|---|
| range_low | 262.60 / 229.23 / 314.42 MHz | 264.29 / 230.40 / 316.80 MHz |
| range_high | 1121.39 / 981.19 / 1313.94 MHz | 1114.85 / 975.15 / 1303.63 MHz |
| band_overlap | 62.09 / 58.39 / 62.58 % | 60.66 / 56.43 / 61.21 % |
| trim_lsb | 0.0724 / 0.0611 / 0.0775 % | 0.0725 / 0.0615 / 0.0781 % |
| trim_filter | 12.081 / 15.763 / 9.207 us | 12.081 / 15.763 / 9.207 us |
| drift | 1.60 / 2.09 / 2.22 % | 1.39 / 2.29 / 1.69 % |
| kvco_spread | 19.64 / 26.98 / 22.76 % | 19.19 / 19.55 / 18.14 % |
| swing_margin | 87.6 / 91.0 / 69.9 % | 88.0 / 91.0 / 70.4 % |

The runs took 17.9 / 18.0 / 20.6 CPU minutes. At slow the spread is now set by N = 16 at 0.6 V and -40 C (136.1 MHz/V, 19.6 % over the mean of about 114 MHz/V). The lowest slopes are N = 16 at 1.2 V, 92.9 MHz/V at 125 C and 93.0 MHz/V at -40 C. At the ss, -40 C, 1.71 V crossing the bench by hand on 288fe2a read a spread of 18.94 %, a drift of 2.29 %, a range of 224.79 to 1004.4 MHz, an overlap of 58.33 %, a trim step of 0.0786 % and a swing margin of 91.0 % (24.5 CPU minutes). The model bench by hand at typical on 288fe2a (13.4 CPU minutes) and the loop bench by hand at typical and slow on 288fe2a (20.8 and 20.5 CPU minutes) gave, against the clean-clone run on 31272ed:

| Figure | Before (31272ed), typical | After (288fe2a), typical | Before (31272ed), slow | After (288fe2a), slow |
|---|---|---|---|---|
| bandwidth | 2.99 to 3.33 MHz | 2.833 to 3.141 MHz | 3.08 to 3.39 MHz | not run |
| peaking | 0.40 dB | 0.418 dB | 0.32 dB | not run |
| cold start | 12.09 us | 12.13 us | 13.21 us | not run |
| tracking step | 2.10 ps | 7.51 ps | 20.81 ps | not run |
| hold | 7.26 % | 6.682 % | 6.38 % | not run |
| jitter estimate | 10.78 ps | 11.081 ps | 10.64 ps | not run |
| lock wander | 0.46 ps | 0.462 ps | 0.34 ps | 1.143 ps |
| static phase error | 11.3 ps | 11.64 ps | 7.7 ps | 8.139 ps |
| reference spur | -48.7 dBc | -49.72 dBc | -52.4 dBc | -54.06 dBc |
| power | 8.23 mW | 8.226 mW | 6.60 mW | 6.590 mW |
| model agreement | 13.9 % | 12.46 % | 8.9 % | 7.73 % |
| pump correction | 0.995 | 0.983 | 1.009 | 1.022 |
| start drift | 0.103 ps | 0.279 ps | 0.492 ps | 5.617 ps |

At slow the twin's fb period was still changing by 5.617 ps a cycle at the pump's release, against 0.5 ps, so row start_drift, met before, fails. The lock wander at slow also rose, from 0.34 to 1.143 ps, within its 10 ps. The same bench by hand on e555f2b, with the former ring, read 0.492 ps again (17.8 CPU minutes), so the change of the V2I moved it. The twin's fb periods show how. In both runs fb's first periods are long (26.8 ns) and its period then settles over about three cycles, and the pump is released at 242.5 ns. The five periods before the release are read from the edge after 137.6 ns with the former ring, whose first period is already within 6 ps of its final 20.019 ns. With the candidate every edge comes 5 ns later (lock point 0.7475 V against 0.7378 V), so the window starts one edge earlier and takes in a period still about 26 ps short (19.994 ns), which gives the 5.617 ps slope. The start drift at slow was 0.492 ps against 0.5 ps before, so any change that moves the ring's start by a few ns can cross it. A start that waits one more fb cycle before the release is the next step, and with it the candidate can be tried again.

The mean K_vco on the study deck below fell by 3 % at slow (117.2 to 113.7 MHz/V) and 6 % at fast (193.5 to 182.7 MHz/V), and the model bench reads 143.95 to 157.66 MHz/V at the lock points over N. The lower gain lowers the bandwidth and the hold, and the jitter estimate, already over its 10 ps, rose with the lower bandwidth. The estimate comes from simulated sensitivities and device noise. R_deg a few percent shorter would bring K_vco back, but was not tried.

The candidate's V2I output settles more slowly. With the ring supply held at 0.97 V, N = 8 and the typical corner, a 0.8 V step of vctrl from 0.5 V is 74.1 % settled after 4 ns against 88.6 % before, which puts the V2I's pole near 50 MHz rather than 90 MHz (V2I deck by hand on 288fe2a).

## With the longer wait
The loop bench now waits eight cycles after the band write (doc/failures/loop-start-drift.md). The candidate
was run with that wait only together with the ring's tail filters (on 5f191a1, by hand): the start drift at
slow then read 0.137 ps and the oscillator bench met every row at slow and fast (K_vco spread 19.07 and
22.91 %, drift 2.5 and 1.95 %), but the loop bench's model error missed at typical and fast with the filters
(doc/failures/loop-tail-filter-kick.md). A rerun of the candidate alone at slow with the former wait of six
read 5.369 ps again. The candidate alone with the wait of eight has not been run, so it is still not in the
design, and row kvco_spread stays open at slow.

## Attempts
Every candidate below was first run on a study deck of our own: the oscillator deck of ring, bias and qbuf at band 8 and trim 32, one transient from its own operating point for each vctrl of 0.55, 0.65, 0.85, 0.9, 0.95, 1.15 and 1.25 V, at N = 8 and 16 and at -40, 27 and 125 C. It gives the spread of the 18 local slopes as the bench reads them, and a drift proxy, the span over temperature of the band 8 frequency at 0.9 V (N = 8 / N = 16). Each run applied the change to a copy of the ring on 02ddc70 and took 5.5 to 8.0 CPU minutes. On the unchanged ring the deck read a spread of 27.70 % at slow (the bench 26.98 %) and 21.48 % at fast, with drift proxies of 2.11 / 1.71 % and 0.79 / 1.25 %.

| Attempt | Change | Slow: spread, drift proxy | Fast: spread, drift proxy | Kept |
|---|---|---|---|---|
| 1 | diode, copy and output at 80 / 80 / 360 units, l = 0.7 | 17.65 %, 2.89 / 2.27 % | not run on the deck | no, the bench's drift at fast rose to 3.54 % |
| 2 | diode, copy and output at l = 0.5, 40 / 40 / 180 units | 22.57 %, 5.51 / 4.11 % | not run | no, drift |
| 3 | pair at w = 3 | 22.13 %, 2.11 / 1.73 % | not run | no, alone it leaves little margin |
| 4 | pair at w = 2 | 28.20 %, 2.14 / 1.76 % | not run | no |
| 5 | pair at l = 0.9 | 25.49 %, 2.12 / 1.73 % | not run | no |
| 6 | diode, copy and output at 52 / 52 / 234 units, l = 0.7 | 22.86 %, 2.40 / 1.93 % | 20.75 %, 0.94 / 1.60 % | no |
| 7 | attempts 3 and 6 together | 19.27 %, 2.40 / 1.95 % | 22.38 %, 1.00 / 1.64 % | no, drift and the fast spread rose |
| 8 | pair at w = 3, diode, copy and output at 60 / 60 / 270 units, l = 0.7 | 17.86 %, 2.55 / 2.06 % | 21.30 %, 1.12 / 1.83 % | no, drift |
| 9 | attempt 8 with the diode, copy and output at l = 0.8 | 19.65 %, 1.81 / 1.53 % | 21.26 %, 0.94 / 1.05 % | no, the loop bench's start drift at slow (above) |
| 10 | pair at w = 3, diode, copy and output at 80 / 80 / 360 units, l = 0.9 | 20.07 %, 1.45 / 1.24 % | not run | no, slower V2I for no gain in spread |
| 11 | attempt 9 with the pair at its former w = 6 | 23.38 %, 1.81 / 1.50 % | not run | no |
| 12 | pair at w = 3, diode, copy and output at 40 / 40 / 180 units, l = 0.8 | 24.14 %, 1.45 / 1.25 % | not run | no, spread |
| 13 | pair at w = 3, diode, copy and output at 52 / 52 / 234 units, l = 0.8 | 20.99 %, 1.68 / 1.43 % | not run | no, less margin than attempt 9 |

Attempt 9 read 18.58 % and 1.37 / 1.05 % at typical on the same deck. A pair at l = 1.3 could not be run, because the kit's native device has no model above l = 0.908 um. On the held-supply V2I deck at typical the 0.8 V step was 88.6 % settled after 4 ns on the former sizes, 82.7 % with attempt 12, 77.4 % with attempt 13 and 74.1 % with attempt 9. The deck and the bench differ by up to 3 points of spread (attempt 9 at fast: 21.26 % on the deck, 18.14 % on the bench). The deck sizes its read windows from one fixed floor frequency rather than from the corner's band table, and the difference is not traced further, so the deck served only to rank candidates.

Two lessons came out of these runs. At vmid the pair's split is fixed by its sinks, so the pair's size changes K_vco but not the drift, while every change of the diode and output mirror moves the output's copy error with temperature and so the drift. A lower current density in the mirror helps the spread, and a longer mirror keeps the drift in check, at the cost of settling.
