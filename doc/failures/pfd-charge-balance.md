# pfd: pump charge balances away from zero phase

## What failed
With the pump in the detector bench (N = 16, vctrl held at 0.9 V), the charge per reference cycle is zero when fb reaches the detector 20 ps ahead of ref at the typical corner, 27 ps ahead at the slow corner and 17.5 ps ahead at the fast one. The up and dn pulse widths balance only 4.7, 5.9 and 4.4 ps ahead. At zero phase the pump delivers 2.4 fC a cycle at the typical corner. The detector's budget for input asymmetry is 10 ps.

## Cause
Not isolated. The pump bench, whose switches are driven from kit inverters, puts only 0.06 to 0.10 fC a cycle on vctrl in the locked state, so most of the offset appears only when the detector drives the steering pairs. These switch where their gates cross their own thresholds, near the up source and dn sink voltages, rather than at vdd/2, and the detector's output edges are slower than the inverters'. This was not measured on its own.

## Fix
None yet. The detector bench prints the balance point as zero_charge_ps, and it adds to the loop's static phase error until the cause is found.
