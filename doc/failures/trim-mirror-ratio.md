# trim: the DAC's output mirror compressed the upper codes

## What failed
With nominal devices at the typical corner the itrim step from code 0 to 1 was 1.11 times the mean step, and the steps fell steadily towards code 63. The trim bench's largest step (0.079 % at N = 8, schematic) sat at code 0 for that reason.

## Cause
The sum diode (m = 32) and the itrim output (m = 4) were plain nfet mirrors at 8 to 130 nA a finger, in weak inversion. The diode's drain is its gate, 0.48 to 0.69 V, while the output's drain is the ring's itrim diode, 1.2 V at code 1 and 0.96 V at code 63. The mirror's ratio moved from 7.04 to 7.84 with that drain difference.

## Fix
Both are self-cascoded: each lower device (w = 1, l = 2) has an upper device of w = 4, l = 0.5 on the same gate, so the two lower devices see the same drain voltage at every code. The largest nominal step of the DAC current is now 1.01 times the mean at the typical, slow and fast corners and at ss and ff from -40 to 125 C.
