# Model bench: tracking run ended before the trim had followed five codes

## What failed

At the typical corner, on the ring with nfet plate keepers, the tracking run at N = 16 ended with the trim 4 codes from where it started, and the bench failed its check of 5. The ring had drifted by 6.5 codes, 1.5 more than the check needs.

## Cause

The run was too short for the tracker's delays. Its first step comes after 16 decisions (10 us) outside the window and each further one after 32 (20.5 us), the trim filter takes 12 us to pass a step, and the drift starts 3 mV inside the window, about one code from its edge. A drift of one code every 22 us leaves only a code or two for these.

## Fix

The ring now drifts by 8 codes (176 us from the start of tracking, still one code every 22 us). On the ring with pfet keepers at the typical corner the trim then went from code 32 to 40 with lock held, and the largest phase excursion was 3.21 ps.
