# Oscillator bench: one silent trim run ended the bench

## What failed
In the first run of the crossings at ss, -40 C and 1.71 V, the oscillator bench stopped at the trim run of N = 8 at code 0 with no oscillation within its 10 ns window, and printed none of its figures.

## Cause
Every segment and trim run went through one measurement that raised an error at fewer than three edges, so a single silent clock ended the run and hid every other setting. The ring's start at that crossing is slow (start-up from rest takes microseconds there), and the trim runs start from the operating point with only the deck's kick. The slow start itself was not traced further in the oscillator bench.

## Fix
The bench now measures every segment and trim run and prints each one's frequency and ring swing in a comment line. A silent clk0 reads 0 Hz and is named, the swing margin becomes -100 % and a figure that would rest on a silent segment (f_low, f_high, band overlap, trim step, K_vco) is left out, so its row fails for want of a figure. A failed ngspice run still fails the bench.
