# Divider testbench: twelve minutes a corner

## What failed

The first divider testbench ran `tran 2p 40n` and took 12 minutes at the typical corner for six chains
of div2 and divn.

## Cause

In ngspice the step argument also caps the internal time step, so every one of the 40 ns was taken in
2 ps steps or less, even where nothing switched.

## Fix

The step is now 10 ps, which is 50 steps per cycle at 2 GHz. The run takes 3.5 to 4.5 minutes a corner,
and the ratios stayed put while the delays moved by about 1 ps.
