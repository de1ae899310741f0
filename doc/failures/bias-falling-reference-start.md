# bias: the falling reference's start-up

## What failed
The vgs/R reference that the ring legs use has a second, starved state and a zero-current state, and it did not
always leave them.

1. With an injector of l = 2 pulling vcp down while ca was low, operating points at ss, 1.71 V and -40 C settled with
   ca at 0.19 to 0.30 V and cs high. The injector held vcp near ca, so xcm2 had no drain voltage.
2. With a weak injector, and with one that lifts cb, the bias testbench at the typical corner never settled: ca
   rose to about 0.5 V after each kick and fell back, about once a microsecond, and iring read 65 to 119 uA at 2.5 to
   3 us against 169 uA at the operating point.

## Cause
In the first case the start-up was too strong. In the second the reference's own loop is oscillatory: about 1.5 pF
of gates (xcm1 and its copies) on ca behind 200 kohm puts a slow pole in the negative path, and the loop swings from
its operating point into the zero-current state, where xcm2 stays off.

## Fix
The injector lifts cb (nfet w = 0.42, l = 2 from vdd, blocked in standby), and 0.8 pF of MIM on cb slows the loop's
positive path. Operating points at tt, ss and ff at -40, 27 and 125 C give the intended state. In the bias
testbench at the typical corner iring settles to 169 uA, but only after 2.13 us from the supply ramp, the restart
from standby did not settle within its window (1.50 us at N = 16, 2.50 us at N = 8), and the standby supply current
rose from 11 nA to 333 nA. 0.2 and 0.4 pF on cb, and 0.2 pF on vcp, did not stop the cycle. This is open: the start
needs a smaller gate load on ca or a faster start path, and the standby current has not been traced.
