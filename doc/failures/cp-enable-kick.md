# cp: bias kick when the pump is enabled

## What failed
In the pump bench's enable step (one pump steered up, one down, vctrl held at 0.9 V), the current took 6.6 ns at the typical corner to reach 90 % of I_cp after pump_en rose, 6.8 ns at the slow and fast corners and 7.6 ns at ss, -40 C and 1.71 V. At the typical corner the up current stayed near zero for about 3 ns, rose to 101 uA at 10 ns after the edge and was still 1 % high at 20 ns. Averaged from 15 to 20 ns after the edge it was 2.6 to 6.5 % above I_cp over the three corners. The same happened before the enable switches became transmission gates.

## Cause
While the pump is off, the output cascode gates (vcasp_sw, vcasn_sw) sit at the rails. When pump_en rises they share their charge with vcasp and vcasn, which are held only by weak diodes at a quarter of I_cp. At the typical corner vcasp jumped from 0.48 to 0.82 V and vcasn fell from 0.90 to 0.54 V, and both took about 20 ns to settle back.

## Fix
None yet. Only the first reference cycle after release sees it. Holding the switched gates near their bias while the pump is off, or a stiffer cascode bias, would remove it.
