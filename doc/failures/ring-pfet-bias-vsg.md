# Long bias pfets need too much vsg

## What failed
The current-pin diodes and the tail mirror were first drawn as pfet_01v8 units of 4 um x 0.5 um at 20 uA each. The iring pin sat at 0.58 V, so vsg was 1.22 V instead of about 0.8 V.

## Cause
In this PDK the pfet_01v8 threshold rises steeply with length. At 20 uA in a 4 um wide device, vsg is 0.84 V at 0.15 um, 1.06 V at 0.25 um, 1.22 V at 0.5 um and 1.37 V at 1 um (typical corner).

## Fix
The units are now 4 um x 0.25 um at 10 uA each at N = 16 (16 units for iring). The pin sits near vdd - 1.0 V. The bias's output devices must work with a drain at about 0.8 V.
