# qbuf stopped at the slow corner at N = 8

## What failed
In the oscillator bench at the slow corner, clk0 stopped toggling at N = 8 (band 0, vmid). With N = 8 the ring's supply node sits at 0.93 V, so the qbuf's input pair saw only 0.93 V of gate drive at 125 C and 1.71 V.

## Cause
The input stage is a differential cascode voltage switch: two nfet_01v8 inputs fight a cross-coupled pfet pair. With 2 um inputs against 0.8 um pfets the inputs could not pull a side below the pfet's hold at that swing.

## Fix
The inputs went to 4 um and the cross-coupled pfets to 0.6 um, and the footer to 8 um. The qbuf now follows the ring at N = 8 at the slow corner. The larger inputs add load to each ring node, which moved band 0 at N = 16 from about 1.17 GHz to 1.06 to 1.08 GHz.
