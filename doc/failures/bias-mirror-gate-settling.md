# bias: the mirror gates, not the falling reference, held the start to 2.1 us

## What failed
The bias testbench at the typical corner gave 2.13 us from the supply ramp to every output within 1 % of its
settled value, and 1.50 us for the restart from standby, against the 1 us that the start-up row leaves for the bias
and the ring together.

## Cause
Traces of the same deck showed the falling reference settled 0.4 us after the supply. The time went on the gates
that the small reference currents drive. vcq carries about 2.2 pF of leg gates and was pulled down by 1.1 uA, so it
took until 1.1 us. su held the injector on until 1.0 us and vbp settled by 1.5 us from the beta multiplier's 2 uA.
The booster gate vbxc (3 pF) overshot while the beta multiplier was still starting, and the current that pulls it
back is near zero at 27 C, so iring went through 172.9 uA at 1.7 us and was still falling through 169.0 uA at 3 us.

## Fix
The beta multiplier, the falling reference with its copies (xcq_snk, xcq_dio) and the booster run at four times
their former current, with four times the devices, a quarter of the resistor and four times the cb capacitor, so
every device keeps its current density, vgs and temperature law, and every leg unit its current. The cb injector
has four units for the larger cb. A follower (xns_inj) charges vbnn and the filter gate behind it while the sense
device xns_pd finds vbnn low, in the manner of su, and the same node ns pulls the DAC gate vbpt down, because the
DAC output otherwise reached the ring only while iring was finishing and added its 2.5 % as a late step.

In the bias alone, with the testbench's loads at the typical corner, the sum of iring and itrim at N = 8 stays
within 1 % of its value at 2.6 us from 0.98 us after a 1 us supply ramp reaches 90 % (1.00 us without the vbpt
pull-down). Before the change iring alone needed 2.18 us after a 50 ns ramp and 1.38 us after a 1 us ramp at N = 16.
The bias testbench at the typical corner now gives 0.98 us for the start (2.13 before), 0.88 us for the restart
at N = 16 (1.50) and 1.19 us at N = 8 (2.50), and the standby supply current fell from 333 to 201 nA. At the fast
corner, without the vbpt pull-down, it gave 1.53 us for the start (1.70 before) and 0.75 us for the restart (1.50),
with 429 nA in standby (768 before).
The start-up bench's own runs at the typical corner, N = 8 and band 15, gave 950 ns from the 1 us ramp and 970 ns
from standby (1031 ns and no steady start within the run before the vbpt pull-down). Its other six runs at typical
and all runs at the slow and fast corners were not made.

## Status
Open. Two slow parts are left. The ring sink's gate, with the filter resistor bypassed, puts about 10 pF (xcg and
the output gates) on the vbnn diode alone, a time constant C/gm of about 80 ns at N = 16 and 150 ns at N = 8. Twice
the legs with twice the diode halved it but slowed vcq by as much (0.87 and 0.95 us after a 1 us ramp, against 0.81
and 0.98 us), so it was not kept. The booster gate still creeps at 27 C, where its current is near zero, and moves
iring by 0.45 % between 2 and 3 us.
