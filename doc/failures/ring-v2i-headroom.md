# V2I pair without headroom

## What failed
The first V2I used an nfet_01v8 pair with its sinks at the sources and the vctrl side mirrored into the ring through a pfet diode. At vmid the sources sat at 0.13 V, so the sinks were in the linear region. K_vco came out at 320 MHz/V at N = 16 and 204 MHz/V at N = 8, and the gain collapsed below vctrl = 0.8 V.

## Cause
An nfet_01v8 needs about 0.8 V of vgs at 160 uA with body effect, which leaves nothing for the sink at vctrl = 0.9 V. The pfet diode on the drain side also ate 1.2 V, which put the vctrl device in the linear region from the other end.

## Fix
The pair is now nfet_03v3_nvt (native), whose vgs is near zero, so the sources sit between 0.5 and 1.1 V over vctrl = 0.5 to 1.3 V. The vmid device drains the ring supply node directly, which removes the pfet diode and its headroom. The ring then gets 14 x (iring + itrim) minus I0 plus G (vctrl - vmid). K_vco is 148 MHz/V at N = 16 and 157 MHz/V at N = 8 at the typical corner.
