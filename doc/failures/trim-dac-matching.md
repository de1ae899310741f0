# trim: the binary DAC's carries spread with mismatch

## What failed
With mult written on every DAC device, ten mismatch samples of the bias alone (operating points of every code, typical corner, schematic) spread the 31 to 32 carry by 0.25 LSB at N = 8 and 0.19 LSB at N = 16 (one sigma), and the largest step of one sample was 1.51 LSB.

## Cause
At the 31 to 32 carry all 63 units change, so the carry spreads by the square root of 63 times one unit's mismatch. A unit was a pfet of w = 1, l = 2 at 0.5 uA (N = 8) to 1 uA (N = 16), whose current spreads by 3.7 % and 2.8 %. At a fixed current the current mismatch falls with length and hardly with width, because a wider device also runs closer to weak inversion: w = 2, l = 4 matched no better than w = 1, l = 4 (1.9 % and 2.0 % at 0.5 uA).

## Fix
The top three bits drive seven equal groups of eight units through a decoder of kit-device gates, and the low three bits stay binary, so a carry changes at most 15 units. The units are w = 1, l = 6 (1.4 % and 1.0 %). Twelve samples of the bias alone now give a largest step of 1.13 LSB.
