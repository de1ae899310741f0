# Model bench: a full band sweep at every ratio

## What failed

The first model bench swept all 16 bands at vmid for each of the five ratios, as one tuning run per N. A run of 16 segments cost about 3 CPU minutes (close to 1 CPU second per simulated nanosecond for the ring, bias and buffers), so the sweeps alone came to about 15 CPU minutes a corner. The N = 10 run also failed outright: its slowest band ran at 388 MHz and gave two edges in the 6 ns that a 10 ns segment leaves after settling.

## Cause

Each band bit switches one capacitor, so most of the sweep repeats what a few bands already show. The segment length was the one chosen for N = 16, where the slowest band is faster.

## Fix

The bench measures six bands (0, 1, 2, 4, 8 and 15) and fits the period as a base plus one term for each bit that is set. On the typical schematic the fit misses the six bands by 0.25 to 0.30 %, and a full sweep at N = 10 by at most 0.26 %. The bench fails above 1 %. Each segment is long enough to settle and then hold 3.5 cycles of the slowest frequency it can meet (70 % of the target for the band sweep, 90 % for the lock band's curve).
