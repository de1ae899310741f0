# Oscillator bench: the slowest bands at the fast corner need a longer segment

## What failed
At the fast corner the tuning run stopped with 2 edges in the 10 ns window of N = 8, band 13, vctrl 0.5 V.

## Cause
Each N = 8 segment is 14 ns, of which 4 ns settle. The slowest bands at vctrl 0.5 V run near 260 MHz, so the
window can hold only two rising edges.

## Fix
Not applied yet. Segments of 18 ns at N = 8 give at least three edges down to 215 MHz.
