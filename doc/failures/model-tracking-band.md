# Model bench: tracking run at the fast corner locked in another band

## What failed

At the fast corner the tracking run at N = 16 ended with the trim still at code 32, and the bench failed its check of five codes. Lock held throughout. The cold start at N = 16 had kept band 10, but the tracking run ended in band 11.

## Cause

The drift's offset is computed for the band that the cold start kept, and it holds from the start of the run. At the fast corner the lock point in band 10 lies at 0.913 V, so moving it to 3 mV inside vlo (0.845 V) takes an offset of +1.64 % on the ring. With the ring that much faster, ctrl's search kept band 11 instead, where the lock point sits well inside the window, and a drift of six codes never took vctrl out of it.

## Fix

The offset now ramps in after lock, from 16 to 20 us, and the drift starts at 26 us, so the search runs on the ring as fitted and keeps the cold start's band. With the model bench by hand on the same design the trim followed 5 codes at the fast corner (track_step 13.24 ps), and the runs at typical and slow gave 4.77 and 5.72 ps with 6 codes each.
