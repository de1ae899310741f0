# Top: a second subcircuit in qbuf.spice did not reach the sign-off netlist

## What failed
A smaller buffer for the divider tap and the ring dummy was added to spice/qbuf.spice as its own subcircuit
and used by the top. Every oscillator and loop run of the next sign-off stopped at once with "unknown subckt".

## Cause
signoff builds each cell's netlist from the cell's subcircuit and the subcircuits it calls, so a second top-level
subcircuit in the same file is left out.

## Fix
The tap and the dummy are full qbufs again, as before. The smaller version would have saved 20 transistors
of about 1000 in the whole loop, and its Newton cost at the fast corner was the same within 2 %.
