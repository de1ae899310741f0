# Steps: switch drivers set the pump's static phase error

## What failed

With the XSPICE detector driving the transistor pump through one sky130_fd_sc_hd__buf_2 on each of up, upb, dn and dnb, the loop locked with a static phase error of 23.8 ps (fb late) at the typical corner.

## Cause

The pump's sources are switched on by upb falling and dn rising, and switched off by the opposite edges. Into the pump's switches buf_2 rose in 73 ps and fell in 93 ps, so the up source was steered to vctrl 145.7 ps per cycle and the down sink 161.4 ps. The loop balances the charge by moving fb, and any difference between a driver's rise and fall delays shows up in the static phase error at about twice its size.

## Fix

Each switch is now driven by one sky130_fd_sc_hd__inv_2 from the opposite flop output, which puts the four drive delays within 30 ps of each other. The static phase error fell to 4.9 ps. The transistor detector drives the pump directly with matched final inverters, so its own output stage carries the same sensitivity and should be checked at the slow and fast corners.
