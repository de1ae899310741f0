# Model: detector edges off by up to a time step

## What failed

The first lock runs of the behavioural loop showed the fb edge 13 to 23 ps after the oscillator's true crossing, and the phase error jumped by up to 2.4 ps from one reference cycle to the next once the loop had settled.

## Cause

An adc_bridge samples its input only at the solver's time points, so with 25 ps steps an edge fires up to one step late. Three smaller cases followed from the same mechanism:

- A 0.2 ps RC on the oscillator outputs kept the output just below vdd/2 at the time point placed after the crossing, and the edge slipped a whole step.
- A pulse source with a 0.1 ps edge now and then lost the time point at the end of its edge, which moved the reference by 2.4 ps in that cycle.
- dac_bridge places a time point at the start of its ramp but not at its end, so the pump's 10 ps ramps lost up to 0.5 ps of phase worth of charge each cycle.

## Fix

The Verilog-A oscillator bounds the step with `$bound_step` so that a time point lands 0.1 ps after every output crossing, and its outputs carry no capacitance. The reference is a second instance of the same model at 50 MHz with no gain. The pump's dac_bridge ramps are 1 ps. With these, fb follows the oscillator's crossing within 0.1 ps, the reference edge varies by under 0.03 ps, and the pump charge matches the phase error within 0.07 ps a cycle.
