# Model bench: band table and tuning curve read before the ring settled

## What failed

The first model bench run on the ring with pfet plate keepers (typical corner) walked bands 0, 1, 2, 4, 8 and 15 at vmid from band 8, with 4 ns of settling in each segment. At N = 8, band 0 fell from 583 to 568 MHz through its segment and band 8 from 394 to 380 MHz. The trim step was taken against that band 8 segment, and the lock band's curve switched into the lock band in its first segment. The run was stopped before the loop runs.

The next run (bands walked upwards, curve started in its own band) read the curve's vctrl steps too early. In band 8 at N = 8, the segment after the step from vmid to vmid - 0.2 V read 346.6, 338.9 and 336.1 MHz in its first three cycles, and the one after the step to vmid + 0.2 V read 389.9, 397.5, 399.6 and 400.1 MHz.

## Cause

A unit that is switched out starts with its bottom plate at vss, and the keeper takes 30 to 45 ns to bring it to vdd (doc/failures/ring-plate-keeper-slow.md). A unit that is switched in is pulled to vss by its own switch within a few cycles. The tuning runs drive vctrl through 1 kohm, and the ring's vctrl pin settles behind it with a time constant of about 2.5 ns.

## Fix

The band table starts in band 0 from the operating point and walks bands 0, 1, 3, 7 and 15, so every step only switches units in. In a run at N = 8 that held each band for 30 ns, band 0 read 557.2 MHz to within 0.1 % from its first cycle, and every later band was within 0.1 % of its settled value 10 ns after its switch. The first segment of 3.5 cycles after 4 ns reads band 15 about 0.2 % slow, which the band table can carry.

A walk can hold only five bands, which leave the fit of bit terms no spare band, so band 8 runs from its own operating point as a sixth. At N = 8 it read 379.3 MHz, where the five walked bands had put it at 387.2 MHz (2.1 % off), and the fit of all six misses by 0.76 %. The lock band's own run is a further check, and must agree with the table within 1 % at vmid. Each point of the lock band's curve (vmid and vmid +-0.2 V) runs from its own operating point, and the trim step is the top code against the vmid point, in the same band and at the same vctrl.
