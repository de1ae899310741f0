# Steps: pump drive bridges stop the transient

## What failed

The first run of the loop with the transistor pump and the XSPICE detector stopped at 960.2 ns with "Timestep too small" (the step fell to 3e-23 s). It came at an fb edge 28 ps after the reference edge, where the dac_bridge feeding the up switch was just ending its 30 ps ramp.

## Cause

dac_bridge puts a time point at the start of its ramp but not at its end (see the note on the model's edge timing). An XSPICE event that falls within a step of an unmarked ramp end is the likely trigger. This was not traced further, because the cause does not change the fix.

## Fix

The drive bridges ramp in 1 ps, as the behavioural pump's bridge does, and the kit cells after them shape the edges the pump sees. With 1 ps ramps the runs of all three steps reached 1 us.
