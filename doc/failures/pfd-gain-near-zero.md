# pfd: gain near zero phase well above the gain at 1 ns

## What failed
With the pump in the detector bench (N = 16, vctrl held at 0.9 V), the charge per reference cycle rose by 1.57 I_cp per unit of phase within plus or minus 50 ps of zero at the typical corner, 1.91 I_cp at the slow corner and 1.41 I_cp at the fast one. At plus or minus 1 ns the slope was 1.04, 1.07 and 1.02 I_cp. The detector's budget allows 20 % between the two. A hand deck at the typical corner that stepped the phase from -1 ns to +1 ns over 21 cycles gave 1.79 within plus or minus 10 ps, 1.37 within plus or minus 100 ps and 1.00 beyond 200 ps.

## Cause
The pump is linear. Driven from kit inverters with pulse widths stepped the same way, it gave 1.01 I_cp near zero and 1.00 at 1 ns at the typical corner. The excess is in the detector's pulse widths. The output gates (xg7, xg8) pull upn and dnn low through three stacked 2 um nfets, which leaves a slow tail. When rstd falls, the lagging side's node still sits near 0.27 V while the leading side's has reached 0 V, and the node that starts lower crosses vdd/2 later on its way up. At a lead of 200 ps the leading output therefore ends 21 ps after the lagging one, and at a lead of 4 ps only 4 ps after. The leading pulse grows faster than its lead over the first 100 ps or so.

## Fix
None in the circuit yet. The detector bench now prints kpd_zero and kpd_large from the pump's charge, and the loop model carries the measured gain near zero phase. A trial with 6 um output stacks that had rstd next to the output, stronger reset delay inverters and a wider reset gate brought the gain near zero down to 1.16 (typical), 1.20 (slow) and 1.13 (fast) I_cp. Its reset pulse then ran from 108 ps at the fast corner to 175 ps at the slow one, against 120 to 160 ps, so it was not kept. The present detector's pulse varies far less over the corners (121 to 146 ps), which was not analysed further. A lasting fix needs a reset delay that spreads less over the corners than plain gate delays do, so that the output nodes can be made fast.
