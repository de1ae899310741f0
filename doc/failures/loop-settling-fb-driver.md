# Loop bench: the settling run's fb driver set the static phase error

## What failed
The first settling runs (ring and dividers behavioural, every other block on transistors) locked with a
static phase error of 34.9 ps at the typical corner and 45.3 ps at the slow corner, fb early, against 40 ps.

## Cause
The settling run drove fb from the XSPICE divider through a kit buf_2, whose edge is slower than divn's output
driver; the detector's input inverters switch away from vdd/2, so a slower fb edge reads as an earlier one at
vdd/2 (doc/failures/steps-detector-input-edge.md met the same in the loop's build-up). A deck of the reference
buffer, detector and pump into vctrl held at the typical lock voltage (1.016 V), with fb offsets from -64 to
+56 ps, put the zero of the pump's charge per cycle at fb 28.6 ps early with a buf_2 on fb and 11.7 ps early
with a copy of divn's two output inverters. Taking ipump from the bias block instead of an ideal 40 uA sink moved
neither figure. Current probes in the settling run showed less than 0.3 nA into vctrl from the bias, the window
comparator and the ring's input, so leakage and kickback were not the cause.

## Fix
The settling run drives fb through a copy of divn's output driver (pfet 1.26 um and nfet 0.64 um, then pfet 4 um
and nfet 2 um). The settling runs then gave 13.3, 17.8 and 7.1 ps at the typical, slow and fast corners.
