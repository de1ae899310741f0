# Noise budget: the kick run lost the ring's trim_load

## What failed

With the ring's tail filters in, the noise budget alone at the typical corner stopped in its kick run with
"edges holds 3 values, at least 4 needed": the ring gave no steady oscillation.

## Cause

The kick run replaces the bias by sinks and removes the buffers of the logic inputs that only the bias took,
trim_load among them. The ring takes trim_load too now, for its filter bypass, so the bypass gates floated.

## Fix

trim_load left the list of bias-only inputs, so the kick run keeps its buffer and holds it low as the
oscillator deck does.

## Status

The tail filters are not in the design (doc/failures/loop-tail-filter-kick.md), so the ring has no trim_load pin and the list is as before.
