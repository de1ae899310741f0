# K_vco spread over corners and N

## What failed
With R_deg at about 1.1 kohm next to a native pair of 60 um, K_vco read 148 and 157 MHz/V at N = 16 and 8 at the typical corner, but 213 and 203 MHz/V at the fast corner and 107 MHz/V at N = 16 at the slow corner, against 150 MHz/V within 25 %. At N = 8 at the slow corner the vmid side of the pair (drain on the ring supply at 0.93 V) also ran out of drain voltage.

## Cause
2/gm of the pair was 40 % of the degeneration, and gm moves with temperature and process. The ring's frequency also rises less than in proportion to its current (the supply node climbs with current), so df/dI is higher at N = 8 than at N = 16 and the same G gives different gains.

## Fix
The pair's vctrl side now feeds a pfet mirror that puts 3 x its current into the ring, so R_deg can be about 3.5 kohm and the vmid side drains to vdd. The vmid side no longer runs out of drain voltage. The gain is still outside the window at two points and stays open:

| corner | K_vco at N = 16 (MHz/V) | K_vco at N = 8 (MHz/V) |
|---|---|---|
| typical | 114 | 167 |
| slow | 86 | 123 |
| fast | 158 | 233 |

The N = 8 to N = 16 ratio (about 1.45) comes from the ring's sublinear f(I), and the corner spread from R_deg (+-15 %) and the pair's gm. Both need a ring whose frequency is closer to proportional to its current, or a G that scales with the tail.
