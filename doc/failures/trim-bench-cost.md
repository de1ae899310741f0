# trim: the gain runs were long for two early periods

## What failed

The trim bench took about 2 CPU minutes a sample in the sign-off run on dc5d7ba, and the trim_legs_swapped fault
reruns all 30 samples, so the pair cost about 120 of the sign-off's 400 CPU minutes. By hand on sample 1 at the
typical corner, the two 64-code DAC sweeps took 9.7 s and the six gain runs 22.2 s.

## Cause

Each gain run started the ring from the deck's .ic and ran 11 ns at N = 8 and 9 ns at N = 16, only to reach
the periods it measured (the second and third at N = 8, the third to fifth at N = 16). Runs of 30 and 24 ns of
sample 1 show why no short window reads the settled step: the ring's frequency falls over about ten periods
after the start (372.0 to 363.4 MHz at N = 8 and code 0, 697.1 to 685.0 MHz at N = 16), as its tail settles.
Read over periods 8 to 10, the largest step is 0.0850 % at N = 8 and 0.0704 % at N = 16, against 0.0867 % and
0.0729 % over the bench's windows. Moving a window by one period moved the figure by up to 1.3 %.

Three cheaper forms were tried on the same sample and dropped:

| Change | N = 8 | N = 16 |
|---|---|---|
| bench before (windows above) | 0.08669 % | 0.07288 % |
| straight line through codes 0 and 63 | 0.08377 % | 0.07020 % |
| start in the ring's own mode around mid swing, as in the quadrature bench | 0.09162 % | 0.07407 % |
| 40 ps steps at N = 16 (first two periods) | | 0.06919 % |

The ring's gain curves over the trim range, so a straight line reads the step at the low codes 3 % low. The
mode start settles no faster. At N = 16 a 40 ps bound saved almost nothing and moved the figure by 5 %.

## Fix

Both ratios now read the first two periods after the start, codes 0, 32 and 63 as before, and stop 7.6 ns and
4.2 ns after it, about 0.9 and 0.6 ns past the last edge needed. Sample 1 then read 0.08609 % at N = 8 and
0.07313 % at N = 16 (-0.7 % and +0.3 %), and the gain runs took 12.9 s. The DAC sweeps are unchanged. KLU made
them twenty times slower, a raised iteration limit did not keep the N = 16 sweep out of gmin stepping, and
its points take about 80 Newton iterations each against 40 at N = 8 even where none is needed.

The bench before and after the change was run by hand on the same 30 samples (trim bench, schematic, typical
corner, one run each on the same loaded machine):

| | Before | After |
|---|---|---|
| trim_lsb_pct over the samples | 0.06933 to 0.09922 % | 0.06876 to 0.09768 % |
| Largest change of one sample | | -2.7 % (sample 15), +1.0 % (sample 13) |
| CPU for the 30 samples | 19.0 minutes (0.5 to 1.0 a sample) | 14.4 minutes (0.4 to 0.8 a sample) |

The range before equals the sign-off run's, every sample met in both, and N = 8 gave the largest step in every
sample. The change saves only a quarter of the CPU, so the bench is still over its share of 10 CPU minutes: the
DAC sweeps are now about 40 % of a sample and were not made cheaper. With trim DAC legs 1 and 2 swapped
(trim_legs_swapped), three samples read 0.227 to 0.262 % and fail the row.
