# Noise budget: cost of the kicked ring transient

## What failed

The first impulse-sensitivity run kicked p0 in the vco bench's oscillator deck (bias, ring, six qbufs and their clock loads) at 200 steps a cycle, with a second unkicked transient as the reference. At the typical corner it cost about 20 ms of CPU per time point, so the two 240 ns transients would have taken close to half an hour. The run was stopped after 11 CPU minutes.

## Cause

Timing 30 ns of the same deck at 6.25 ps steps: the whole deck took 99 s, the deck without the bias (sinks in its place) 75 s and the ring with the logic buffers alone 14 s. The six qbufs and their loads are most of the cost and the bias about a quarter. The reference transient doubled all of it.

## Fix

One transient at 100 steps a cycle with 24 kicks five cycles apart. Each kick's delay is fitted from the settled edges around it, with the ring's own drift as a polynomial in edge index, so no unkicked run is needed (doc/failures/noise-isf-drift.md). The bias is replaced by sinks at the currents its operating point gives, as on the ring testbench, and the qbufs and their loads stay because they set the node capacitance that the sensitivity depends on. The run now takes about 215 s of CPU at the typical corner.
