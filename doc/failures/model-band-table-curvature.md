# Model bench: the band table missed band 12 at the fast corner

## What failed
In the clean-clone run of .ci/run after the qbuf's level shifter was widened, the model bench stopped at the fast
corner: the band table at N = 8 missed band 12, the lock band, by 1.03 % against the bench's 1 %. At N = 10 it
missed the same band by 0.89 %.

## Cause
The table took the period as a base plus one term per band bit, fitted to bands 0, 1, 3, 7, 15 and 8. The band
frequencies were read correctly: bands 0, 7, 8, 12 and 15, each run by hand from its own operating point at N = 8,
matched the walk within 0.2 %. But the period grows a little less than the capacitance switched in. Band 3's unit
added 0.663 ns to the period over band 0 and only 0.615 ns over band 7, so the fit's residuals ran from -0.58 to
+0.75 % and band 12, the one band with the two largest units on and no small one, fell furthest off. The wider
qbuf inputs on the ring's nodes made the curvature larger than before.

## Fix
Bands 8 and 12 now each run from their own operating point, and the table is a base plus a sum S of bit terms
plus a term in S squared, fitted to the seven bands (six terms, one spare). On the same readings the fit's misfit
at N = 8 fell to 0.48 % and the table met band 12 within 0.48 %. The model bench at the fast corner by hand then
met every row but the jitter estimate (bandwidth 3.142 to 3.328 MHz, cold start 10.33 us, hold 7.142 %).
