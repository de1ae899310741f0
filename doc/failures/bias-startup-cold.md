# bias: start-up at the slow process and -40 C

## What failed
The first start-up circuit used one pfet of w = 0.42, l = 20 as the weak pull-up of the start-up node su. At the ss models and -40 C ngspice stopped with "Pclm is not positive" for that device: the kit's pfet bin for l = 8 to 20 um has no valid parameters there. With the pull-up split so that the deck ran, the operating point at ss, 1.71 V and -40 C was wrong: su sat at 1.62 V, the injector stayed on and iring read 31 uA against about 130 uA.

## Cause
The sense device that pulls su down was a single w = 2, l = 0.5 nfet on vbn. At the cold slow corner vbn is close to the nfet threshold, so the sense device lost to the pull-up, the injector kept shorting vbp to vbn and the beta multiplier settled in a second, starved state.

## Fix
The pull-up is four w = 0.42, l = 7.5 pfets in series (bin l = 4 to 8). The sense device is four units of w = 2, l = 2, twice mn1, so it conducts twice the current of mn1 at the same vbn and wins as soon as the multiplier carries a small part of its current. The injector was weakened to l = 2 and blocked by a series nfet in standby. Operating points at tt 27 C and at ss, ff, sf and fs at -40 C, and at ss and ff at 125 C, now all give the intended currents with su below 10 mV.
