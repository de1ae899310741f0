# K_vco spread when cold at the slow corner

## What failed
The oscillator bench now reads K_vco at -40, 27 and 125 C at each corner's process and supply, as it reads the drift and the swing margin. At the slow corner (ss, 1.71 V) the spread over N = 8 and 16 and vctrl 0.6, 0.9 and 1.2 V rose from 16.40 % at 125 C alone to 26.98 % over the three temperatures, against 25 % (oscillator bench by hand on 0aa6a4e). The point that sets it is N = 16 at 1.2 V and -40 C, 85.6 MHz/V against a mean of about 117 MHz/V. At 0.6 V the same setting gives 134.1 MHz/V, so the curve bends down hard above 0.9 V when cold.

## Cause
The V2I's vctrl-side native device runs out of drain voltage when cold. On the oscillator deck at the slow corner (N = 16, band 8, trim 32, node voltages averaged over 20 ns of a running ring, by hand on 31272ed), the low-threshold diode holds v2i at 0.91 V at -40 C, against 1.03 V at 27 C and 1.19 V at 125 C, because its source-gate voltage grows to 0.8 V when cold at 1.71 V. At vctrl = 1.2 V the native device's source sits at 0.76 V, so it has 0.15 V of drain voltage for a gate overdrive of about 0.44 V and works in triode, and the V2I's gain falls. At vctrl = 0.6 V it still has 0.61 V. At 125 C the same point has 0.31 V. At the ss, -40 C, 1.71 V crossing the former sweep, at that temperature alone, had read 25.88 % on db262a7.

## Fix
Not fixed yet. A first attempt doubled the units of the V2I's low-threshold diode, its vmid-side copy and its output mirror (80, 80 and 360 units, the same 4.5 ratio), so the diode's source-gate voltage falls and v2i rises. The oscillator bench by hand read a K_vco spread of 18.34, 18.22 and 21.43 % at typical, slow and fast, but the drift rose from 1.60 to 2.33 % at typical and from 2.22 to 3.54 % at fast, over its 3 %, so the change was not kept. The larger output mirror moves the ring's current with temperature along with the drain voltage. The next try should give the native device its drain voltage without changing the output mirror, for example a diode that is only made shorter or a level shift between the diode and the pair's drain. Row kvco_spread stays listed in signoff/pending.
