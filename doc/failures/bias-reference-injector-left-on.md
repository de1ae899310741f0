# Bias: the falling reference's injector stayed on at the fast corner

## What failed
Operating points of the bias with standby low left the start-up node cs at 0.72, 1.15 and 1.42 V at the fast
corner's process and supply at -40, 27 and 125 C, and at 0.78 V at typical and 125 C. It should sit near vss once
the reference runs. While cs is high the injector keeps feeding cb.

## Cause
The pull-up chain of four l = 7.5 pfets is not weak: it carries 0.26 uA at ss and -40 C and 0.48 to 0.52 uA
at ff. The sense device, four units of xcm1, sinks 0.6 uA at the working ca at ff and 125 C, so the two nearly
balance there. The injector then added to the reference's current, and the ring's tail current at ff,
1.89 V, 125 C and N = 8 read 532.2 uA against 525.5 uA with the injector off (bias decks by hand), 1.3 % high.
The oscillator bench's drift at the fast corner was measured on this state.

## Fix
The sense device has 16 units. cs now sits at 0.01 to 0.02 V at every corner and temperature.

## Status
Fixed. The oscillator bench's drift at fast read 2.09 % after the whole start-up change, against 2.22 %.
