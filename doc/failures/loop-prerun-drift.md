# Loop bench: the pre-run does not place fb well enough at the slow corner

## What failed
At the slow corner the first pumped cycle started 58.7 ps off instead of 100 ps, and the bench stopped,
as it must when its start is not the one asked for.

## Cause
The pre-run finds the fb edges with the pump held off and the reference 5 ns into its cycle, so the detector
makes long up pulses. With pump_en low the pump's steering switches still toggle, and vctrl moved by about
0.7 mV with each long pulse at the typical corner. In the run the reference sits 100 ps ahead of fb and the
pulses are short, so the ring's phase drifts differently before the pump starts. At the typical corner the
difference was 8 ps over two cycles; at the slow corner it was 41 ps.

## Fix
The bench now makes a second pre-run with the reference already placed 100 ps ahead of the fb edge that the
first pre-run found, so the detector's activity before the first pumped edge is the run's own. The fb edge of
that second pre-run sets the final delay. On a 40 ns trial at the typical corner (old qbuf netlist) the first
pumped cycle then started 102 ps off, and the start check was narrowed to 75 to 125 ps. The pump still lets
its steering switches toggle while pump_en is low, which is listed as open.
