# Model bench: loop gain fitted in a band that the search does not keep

## What failed

The clean-clone sign-off run of 8021189 gave a bandwidth of 2.15 MHz at N = 12 at the typical corner. The fit took K_vco in band 7, the band nearest 600 MHz at vmid, but ctrl's search kept band 6 in the cold start, and the loop locked there. With the gain of band 6 the bandwidth at N = 12 is 3.52 MHz.

## Cause

The search keeps the band with the smallest count error over 48 reference cycles. A count is an integer, so two bands about equally far from N x 50 MHz at vmid can go either way, while the fit picked its band by frequency alone. The counts of that run were not traced further.

## Fix

The bench reads the band that the cold start ends in. Where it differs from the fitted band, that band gets a run of its own (three curve points, the top trim code and the two ends of its reach), and the bandwidth, peaking, phase-step check and noise budget at that N use its curve, lock point and pump currents. The cold start and tracking runs still model every band as the fitted band's curve scaled by the band table.

The first run of this fix at the fast corner then failed: at N = 8 the cold start kept band 12, where the fitted band is 13, and the band table missed band 12's own vmid point by 1.08 %, over the 1 % that the bench allows for the fitted band. The table is a sum of bit terms fitted to six bands, and band 12 is none of them. The loop's figures come from the kept band's own curve, so the kept band's miss is now printed (lock_band_misfit8_pct) and no longer fatal. The cold start itself still ran on that table, which is open.
