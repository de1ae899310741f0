# Divider testbench: 800 MHz period not measured

## What failed

The first typical run of the divider testbench was void because the measure `e_r2` found nothing. The
800 MHz chain (M = 8) starts from counter state 5, forced with .ic, and its first out edge came at 4.6 ns.
The measurement window opened at 5 ns, so it took the edges at 24.6 ns and 44.6 ns, and the second one
lies past the 40 ns stop time.

## Cause

The window was placed without regard to how soon the forced state reaches the terminal state. State 5
steps to 6 and then 7, so out rises after two divn clock cycles.

## Fix

The window for that chain opens at 1 ns. Because state 5 leads straight into the count cycle, the first
measured period is already a full cycle (16.00 input periods at every corner).
