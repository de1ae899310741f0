# trim: coarse time steps moved the figure through the gain fit

## What failed
Shortening the gain runs to 10.5 ns with a 30 to 50 ps step bound at N = 8 moved trim_lsb_pct of typical sample 2 from 0.08061 % to 0.0852 to 0.0856 %, measured on clk0. The nominal moved the other way, to 0.0769 %.

## Cause
The figure takes the ring's gain at the worst code from the slope of a quadratic through the codes 0, 32 and 63. At an end of the range that slope weighs the three frequencies by 3, 4 and 1, so a frequency error of 1e-4 moves the figure by about 1 %. Above about 30 ps the steps at N = 8 are set by the truncation error, not by the bound, and the clk0 edge, some 40 ps long, is then met in one or two points. Its linearly interpolated crossing wandered by a few ps from one edge to the next. With a 20 ps bound the same measurement still moved by 0.002 % between windows of the run.

## Fix
Each gain run measures the zero crossings of p0 - n0, which are slow and nearly straight, over the same edges counted from the start (periods 2 and 3 at N = 8, 3 to 5 at N = 16) rather than over a time window. In sample 2 the short runs at 40 and 25 ps give 0.08284 %, against 0.08101 % from the same measurement over 16 ns runs at 20 ps and 0.08061 % from the earlier bench.
