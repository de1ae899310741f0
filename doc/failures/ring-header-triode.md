# Ring tail out of saturation

## What failed
The first cut of the ring (main inverters 12 um pfet and 6 um nfet) ran at 2.4 GHz in band 0 at N = 16, and its supply node sat at 1.52 V at the typical corner. That left the tail pfets about 0.3 V, so they were out of saturation and the ring current no longer followed iring.

## Cause
The delay cells were too small for 2.4 mA. A current-starved ring raises its supply node until its devices carry the tail current, so small devices push the node up into the tail's headroom.

## Fix
The main inverters went to 44 um pfet and 22 um nfet_01v8_lvt with a latch of 16 um and 8 um. The supply node now sits near 1.1 V at N = 16 and 0.98 V at N = 8, and band 0 came down to about 1.2 GHz.
