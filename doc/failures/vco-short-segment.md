# Oscillator bench: the slowest bands at the fast corner need a longer segment

## What failed
At the fast corner the tuning run stopped with 2 edges in the 10 ns window of N = 8, band 13, vctrl 0.5 V.

## Cause
Each N = 8 segment is 14 ns, of which 4 ns settle. The slowest bands at vctrl 0.5 V run near 260 MHz, so the
window can hold only two rising edges.

## Fix
Segments are now 18 ns at N = 8, which give at least three edges down to 215 MHz. In the next sign-off run the
bench finished at the fast corner with f_low = 242 MHz at N = 8, band 15, vctrl 0.5 V.
