# Ring: tail and V2I currents moved with temperature

## What failed
At fixed band 5, trim 32 and vctrl = vmid the typical ring ran at 531, 802 and 1096 MHz at -40, 27 and 125 C
(N = 16), and at 281, 481 and 742 MHz at N = 8, against a span of at most 3 %.

## Cause
Most of it was not the delay cells. A ring deck with ideal reference currents (iring = 160 uA, itrim = 4.1 uA, N = 16,
band 5, typical corner) measured the current into the stages. The l = 0.25 tail mirror gave 1.365, 1.449 and 1.545 mA
at -40, 27 and 125 C against 1.558 mA, because its output sits about 0.4 V lower in drain voltage than its diode and
that difference grows in the cold. The V2I added 0.280, 0.466 and 0.714 mA against 0.492 mA: at vctrl = vmid the
vmid side of the native pair drained into vdd and the vctrl side into the mirror diode near 1 V, so the pair did
not split evenly, and the split moved with temperature.

## Fix
The tail, current-pin diodes and V2I sink mirrors are l = 0.5, the V2I mirror l = 0.3, and the vmid side of the pair
drains into a copy of the mirror diode. The same deck then gave 1.472, 1.501 and 1.535 mA from the tail and 0.415,
0.458 and 0.509 mA from the V2I, and the ring at fixed reference current moved -12.6 % and +10.6 % (N = 16) and
-19.5 % and +21 % (N = 8) from its 27 C value. What is left follows the ring's supply node, which falls with the
thresholds, and the bias now cancels it (bias-drift-curvature.md).
