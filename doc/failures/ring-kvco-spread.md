# K_vco spread over corners and N

## What failed
With R_deg at about 1.1 kohm next to a native pair of 60 um, K_vco read 148 and 157 MHz/V at N = 16 and 8 at the typical corner, but 213 and 203 MHz/V at the fast corner and 107 MHz/V at N = 16 at the slow corner, against 150 MHz/V within 25 %. At N = 8 at the slow corner the vmid side of the pair (drain on the ring supply at 0.93 V) also ran out of drain voltage.

## Cause
2/gm of the pair was 40 % of the degeneration, and gm moves with temperature and process. The ring's frequency also rises less than in proportion to its current (the supply node climbs with current), so df/dI is higher at N = 8 than at N = 16 and the same G gives different gains.

## Fix
The pair's vctrl side now feeds a pfet mirror that puts 3 x its current into the ring, so R_deg can be about 3.5 kohm and the vmid side drains to vdd. This narrowed the corner spread at N = 16. The N = 8 to N = 16 ratio of about 1.4 is still open (see the measured values in the oscillator bench).
