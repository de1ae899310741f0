# bias: supply current in standby through the preset switch

## What failed
With standby high and preset at 10 the bias still drew 23 uA from its supply at the typical corner.

## Cause
Standby opens the foot of the window ladder, so every tap floats up to vdd. The closed preset switch then charged the loop filter from vdd through the upper half of the ladder.

## Fix
Each preset decoder is a three-input NAND that also takes the inverted standby, so standby opens every preset switch. The standby supply current is now 6 to 73 nA over the three corners.
