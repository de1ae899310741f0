# trim: long DAC units slowed the restart

## What failed
With DAC units of w = 2, l = 7.5 the bias testbench's restart from standby at N = 8 took 0.96 us at the typical corner and 0.97 us at the slow one (0.54 to 0.63 us with the old units), against 1 us.

## Cause
The 88 units on vbpt (63 in the legs and 25 in the diode) held about 1300 um2 of gate, near 11 pF, and after standby only the DAC reference's 1.6 x N uA pulls vbpt down from vdd.

## Fix
Units of w = 1, l = 6 hold 530 um2 and match nearly as well (1.4 % against 1.2 % at 0.5 uA). The restart at N = 8 now takes 0.74, 0.78 and 0.69 us at the typical, slow and fast corners, and the power-up at N = 16 takes 0.52, 0.59 and 0.47 us.
