# Model bench: readings from 10 ns moved a cold start into a band it cannot lock

## What failed

With every tuning run read from 10 ns after the ring's start, the model bench at the typical corner failed: at N = 10 ctrl's band search kept band 8 instead of band 7, the fitted loop ran vctrl up to 2.8 V, and ctrl raised error at 10.79 us. At N = 12 the fit's nearest band moved from 6 to 7, which took bw12 from 3.52 to 2.21 MHz.

## Cause

The ring's period still moves after 10 ns. At N = 8 in band 0 it rose from 1775.7 to 1781.0 ps between 12 and 21 ns, so the band table and the curve read 0.05 to 0.19 % fast. That was enough, because both cases sit on a knife edge. At N = 12 bands 6 and 7 lie 8.6 and 9.0 MHz from the target in the table. At N = 10 the search weighs bands 7 and 8 by their count errors in a 48-cycle window, about 1.4 and 2.2 counts at vmid, so whole counts can tie them, and band 8's fitted curve peaks at 498.9 MHz, below the 500 MHz target. Rerunning the cold start with the earlier fit and f0 raised by 0.05 % kept band 8 and raised error, while f0 lowered by 0.05 % or 0.1 % locked in band 7.

## Fix

Every run is read from 16 ns on. From there the same period read 1780.1 to 1781.0 ps, within 0.1 % of the 1781.7 ps that the old bench read from 24 ns. The N = 10 case is still open: a fit 0.05 % faster at any corner fails the bench. At N = 12 the nearest band is still 7 with the 16 ns reading, and bw12 reads 2.15 MHz, while ctrl's search keeps band 6.
