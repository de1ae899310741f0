# Steps: detector's input delay follows the input edge

## What failed

With the transistor reference buffer and detector in the loop and fb brought from the XSPICE divider through a sky130_fd_sc_hd__buf_2, the static phase error was 29.2 ps (fb early) at the typical corner. The detector's budget for input asymmetry is 10 ps.

## Cause

At the detector's inputs the reference rose in 55 ps (20 to 80 %) and fb in 122 ps, because the buf_2 drives fb with its 12 fF of wire and the two kit inverters towards the logic. From the vdd/2 crossings, ref reached up in 264 ps and fb reached dn in 281 ps. The input inverters (wp = 3 wn) likely switch above vdd/2, where the slower edge arrives later. This was not measured on its own.

## Fix

None in the detector yet. In the next step fb comes from the divn output driver, which rises in 65 ps, and the static phase error fell to 9.2 ps. The detector's input asymmetry should be measured with the edges it sees in the loop (the reference buffer's and divn's), and the remaining 10 ps of edge mismatch should be kept in mind when either driver is resized.
