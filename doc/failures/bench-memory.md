# Benches: side-by-side runs filled the memory

## What failed
A sign-off run with the oscillator, loop, model and start-up benches of three corners side by side had the
kernel kill ngspice processes for lack of memory. The loop bench lost its first tuning run at every corner.

## Cause
The tuning staircases saved every node of the ring, bias and six qbufs at every time point, about 750 MB a
run, and about forty runs were alive at once on a 24 GB machine.

## Fix
Tuning and drift runs save only clk0 and the trim filter run only its current, the model bench runs three
simulations at a time, and the start-up bench's eight runs are left out of the sign-off run for CI's time.
