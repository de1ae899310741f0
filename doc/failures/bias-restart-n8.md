# bias: restart from standby at N = 8 took over 1 us

## What failed
At the slow corner the outputs came within 1 % of their final values 1.27 us after standby fell at N = 8 (1.16 us at typical), against 1 us.

## Cause
Two delays added up. The start-up node su was pulled low in standby and had to be recharged by the weak pull-up, which took about 0.2 us before the injector acted. The trim filter capacitor (5 pF on the gate of the itrim output) was discharged in standby and, with trim_load high, could only be recharged by the DAC current itself, 8.2 uA at code 32 and N = 8.

## Fix
In standby su is now held high by a pfet and the injector path is opened by a series nfet, so the multiplier restarts as soon as standby falls. At power-up a 100 fF MIM capacitor from vdd kicks su high. The DAC sum diode now runs at eight times the itrim output instead of four, which doubles the charging current of the filter capacitor. The restart at N = 8 now takes 0.55 to 0.63 us at the typical, slow and fast corners, and the power-up at N = 16 takes 0.38 to 0.49 us.
