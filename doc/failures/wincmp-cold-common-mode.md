# wincmp: wrong decisions at the fast corner

## What failed
At the fast corner (-40 C) the lo comparator gave lo = 1 at vctrl = 0.9 V and lo = 0 at 0.75 V,
and hi stayed 0 at 1.05 V. Typical and slow were right.

## Cause
The preamp had resistor loads on a resistor tail, so its output level followed the tail current. Cold,
with the pair's threshold up, the current fell to a few uA and both outputs sat within 0.1 V of vdd.
The StrongARM input pair then had no overdrive to spare and the latch decided by its own imbalance.
A first fix with weak diode loads (0.5/1) went the other way: at 30 uA the outputs fell to 0.3 V.

## Fix
Diode-connected pfet loads of 2/0.5 hold the outputs about one threshold under vdd over the whole
current range. Every decision is right at typical, slow and fast, and both thresholds are within 0.4 mV.
That held only at the three corners. Cold at low supply the loads put the outputs where the latch's nfet pair
barely conducts, so the latch now has a pfet input pair (wincmp-cold-low-supply.md).
