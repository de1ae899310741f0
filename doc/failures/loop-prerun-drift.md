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
Not applied yet. A second pre-run with the reference at the corrected phase makes the detector's activity
the same as in the run. The pump should also hold its steering switches off while pump_en is low.
