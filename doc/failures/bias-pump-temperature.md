# Bias: pump current on the beta multiplier gave the slow corner the widest loop

## What failed

The clean-clone sign-off run of 8021189 missed bandwidth_high at the slow corner only: 3.74 to 6.31 MHz over N, against 1.41 to 4.06 MHz at typical and 2.03 to 2.59 MHz at fast (model bench).

## Cause

The pump's N legs were copies of the beta multiplier's current, which rises with temperature, while the ring's current is mixed to fall with temperature so that its frequency at fixed codes holds. The slow corner runs at 125 C and the fast one at -40 C. Operating points of the bias and pump with vctrl at 0.9 V gave I_cp / N of 2.46 to 2.48, 2.70 to 2.74 and 2.40 to 2.42 uA at typical, slow and fast, so the slow corner had the most pump current on top of a K_vco near 200 MHz/V at N = 12.

## Fix

The pump's output mirror now takes its gate from vbnn, the ring's own N-scaled reference, and the pump's legs are gone. The same operating points give I_cp / N of 2.56 to 2.64, 1.95 to 2.18 and 3.12 to 3.23 uA at typical, slow and fast. The spread over N at the slow corner (12 %) is the ring's, whose legs are mixed for drift at each N. Up and down still match within 0.31 % at 0.9 V.
