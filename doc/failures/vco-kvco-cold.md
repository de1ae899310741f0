# K_vco spread when cold at the slow corner

## What failed
The oscillator bench now reads K_vco at -40, 27 and 125 C at each corner's process and supply, as it reads the drift and the swing margin. At the slow corner (ss, 1.71 V) the spread over N = 8 and 16 and vctrl 0.6, 0.9 and 1.2 V rose from 16.40 % at 125 C alone to 26.98 % over the three temperatures, against 25 % (oscillator bench by hand on 0aa6a4e). The point that sets it is N = 16 at 1.2 V and -40 C, 85.6 MHz/V against a mean of about 117 MHz/V. At 0.6 V the same setting gives 134.1 MHz/V, so the curve bends down hard above 0.9 V when cold.

## Cause
Not traced yet. The bend sits where the V2I's vctrl side ran out of headroom before the low-threshold output mirrors went in (ring-v2i-drain-headroom.md), and at -40 C and 1.71 V the thresholds are highest and the supply lowest, so the output mirror's diode likely leaves too little drain voltage for the native pair again above about 1.1 V. At the ss, -40 C, 1.71 V crossing the former sweep, at that temperature alone, had read 25.88 % on db262a7.

## Fix
None yet. Row kvco_spread is listed as not met in signoff/pending. The next step is the V2I's drain voltage at 1.2 V and -40 C from an operating point at the slow corner, then either a lower diode voltage in the output mirror or a smaller R_deg drop at the top of the range.
