# Noise budget: bias noise through the ring's tail

## What failed

The first noise budget on the schematic (model/noise.py, N = 16 at 800 MHz, loop filter at its design values) gave 100.2 ps rms of jitter from the bias path alone at the typical corner and 105.8 ps at the slow corner, against 10 ps for the whole loop and a 3 ps share for the bias. The ring's own noise was within its target (L(1 MHz) of -104.3 and -105.3 dBc/Hz, 1.7 ps in the loop).

## Cause

With the ring supply held at its level in oscillation, .noise puts 2.75 nA/sqrt(Hz) on the tail current at 100 kHz and still 2.0 nA/sqrt(Hz) at 1 MHz. The beta multiplier's devices and its resistor (xmn1, xmp1, xmn2, xmp2, xrs) give 91 % of the power at 100 kHz. Their 2 uA reaches the 2.7 mA tail through a gain of over 1000 with no filter, so the reference's thermal noise is amplified along with its flicker. The ring turns tail current into frequency at 294 MHz/mA (measured with a 20 uA supply step), so the free-running phase noise from this path is about -68 dBc/Hz at 1 MHz, and the loop removes it only inside its bandwidth. This is the path that case R3-2 of the design review estimated at 66 to 72 ps by hand.

## Fix

The revised bias filters the ring sink's gate at 9 kHz and uses longer devices in the beta multiplier and the mirrors. On the schematic at the typical corner the budget then gives 11.4 ps for the bias path and 11.5 ps in total, with the ring at -104.6 dBc/Hz and 1.5 ps. The total is still over 10 ps.
