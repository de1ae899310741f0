# bias: trapezoidal ringing on the load currents in the bias testbench

## What failed
At the fast corner the start-up time read 2.5 us, the whole measurement window, although every node had settled by 0.5 us.

## Cause
With trap integration the current through the pump's diode load (w = 96, nf = 8) alternated between 55.8 and 58.1 uA from one time point to the next, so it never stayed within 1 % of its mean.

## Fix
The bias testbench runs its transient with gear integration, which does not ring. The block is a DC bias and has no oscillator whose frequency gear would damp. The start-up time at the fast corner now reads 0.38 us.
