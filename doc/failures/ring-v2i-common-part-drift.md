# Ring: the V2I's common part drifts at the fast corner

## What failed

With the V2I on a fixed tail whose common part a matched sink takes back out (output mirror of 2.5 at l = 1),
the oscillator bench gave a drift of 2.29 % at the typical corner but 3.48 % at the fast corner (N = 8,
band 15, 400.9, 408.7 and 415.1 MHz at -40, 27 and 125 C), against 3 % and the landed design's 2.46 %.
N = 16 at the fast corner stayed at 0.26 %. At the slow corner the drift was 3.76 % at N = 16 (band 3, 830.0,
823.8 and 799.1 MHz) against 1.83 %, and the band overlap fell to 15.5 % against 20 %, with K_vco between 0.5
and 1.3 V at 70.5 MHz/V at N = 16.

## Cause

At vctrl = vmid the output mirror gives 2.5 x I0 into the ring supply and the sink takes 2.5 x I0 out. The sink
holds its current, but the mirror's output sits at vdd - vring while its diode sits at its own vsg, which falls
with temperature. With the ring supply held at 1.3 V (N = 8, typical) the output gave 481, 500 and 522 uA at
-40, 27 and 125 C against the sink's 500 uA, about 40 uA more into the ring from cold to hot. That is 4 % of
the ring's current at N = 8 and half that at N = 16, which the bias does not cancel.

## Status

Open, and the design went back to the landed V2I. At l = 2 the same output gave 489, 495 and 501 uA, but its diode held v2i at 1.07 V at -40 C, which
brings back the flat gain above 1.1 V, and a wider diode at l = 2 would slow the output node four times.
The residual needs an output whose drain voltage tracks its diode's, or a cancelling current taken from a
copy of the same mirror.
