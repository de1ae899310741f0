# Ring: V2I gain lost with the longer mirror

## What failed
With the V2I mirror at l = 0.3 (twice minimum, for flicker noise) and its ratio still 3, the oscillator bench at the
typical corner gave K_vco of 86.0 MHz/V at N = 8 and 85.2 MHz/V at N = 16 (band 8, 0.5 to 1.3 V), against 150 MHz/V
within 25 %.

## Cause
At l = 0.3 the mirror diode needs about 0.85 V of vsg at 2 uA a unit, so v2i sits near 0.95 V instead of 1.1 V. The
vctrl side of the native pair runs out of drain voltage above vctrl of about 1 V and the curve flattens there.

## Fix
The mirror ratio went from 3 to 5 (xvout m = 400 on m = 80) and the tail from 9.5 to 7.5 x (iring + itrim), so the
ring still carries 12.5 x at vmid. An oscillator deck at band 8 and the typical corner gave 137 MHz/V at N = 16 and
147 MHz/V at N = 8 between 0.5 and 1.3 V. The curve still flattens above 1.1 V (at N = 16, 20 MHz from 0.9 to 1.1 V
and 9 MHz from 1.1 to 1.3 V).
