# pfd: reset pulse twice too long

## What failed
The first detector had a reset delay of four inverters, two of them with 0.3 um channels. At the typical
corner the up and dn pulses in lock were 300 ps wide, against 120 to 160 ps.

## Cause
The loop that ends the pulse already holds the four-input NAND, the output NAND, and the output
drivers, and each of these costs 40 to 60 ps in this process with real loads. The long-channel
inverters added more than 150 ps on top.

## Fix
The delay is now two inverters, a weak one (0.8/2) driving a large one (4/10) that fans out to the
latch and output gates. Without any delay the latches no longer flipped and the detector failed, so
the pair stays. The pulse is 142 ps at typical, 146 ps at slow and 123 ps at fast.
