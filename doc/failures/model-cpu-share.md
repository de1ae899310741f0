# Model bench: over its CPU share a corner

## What failed

In the clean-clone sign-off run on dc5d7ba the model bench took 35, 29 and 49 CPU minutes at the typical, slow and fast corners, where a circuit fault that reruns it at every corner leaves it 15 a corner.

## Cause

We timed every ngspice run of the bench at the typical corner on 4c96ef7 (signoff sim by hand, each run under /usr/bin/time). Of its 19.2 CPU minutes the tuning runs took 12.3 (curve runs 370 s, the kept band's curve 92 s, band walks 203 s, band 8 points 76 s), the tracking run 132 s, the cold starts 101 s, the detector gain runs 67 s and the noise budget 62 s.

The ring deck's cost is set by Newton iterations rather than by the number of time points. One curve point at N = 8 run for 40 ns took 15.9 s at a 20 ps step and 16.8 s at 40 ps, and the 40 ps run read 0.12 % and 0.16 % fast at vmid and at the low reach point. An operating point after the first costs about 0.2 s, so the ring's start (16 ns) and the reading windows are what each point costs.

The CPU that a run reports also depends on how busy the machine is. The unchanged curve run at N = 8 took 88 s, 57 s and 47 s in three runs over the same hour.

## Fix

- The detector gain runs have four cycles: two settling cycles and one at each of -40 and +40 ps. The cycles at -1 and +1 ns gave only the large-offset gain, which no parameter of the loop uses. K_pd and the reset width are the same to the printed digit at the typical corner.
- Each walked band is read for 3.5 cycles of a floor under its own frequency, so band 0 is read for about 60 % of band 15's time.
- Cold starts run for 22 us in place of 30 us. That holds a settling of 15 us (the row's limit) and the 5 us settled tail after it, and a loop that settles later gives the run's length as its figure.

The bench then took 12.6, 14.9 and 18.6 CPU minutes by hand at the typical, slow and fast corners. The old code took 18.8 at fast in a run within the same hour, where it also made a kept band's curve run that the new code did not need (the search at N = 12 kept the nearest band). At typical the transistor runs that did not change took 37 % less CPU than in the first run, and the tracking run 10 % less, so most of the drop from 19.2 minutes is the machine's load. Scaled by those shares to equal load, the changes save about 1.2 CPU minutes at typical (walks 203 to 103 s, detector gain 67 to 25 s, cold starts 101 to 61 s as measured).

## Still open

At equal load the bench is about 8 % cheaper than before, so at a sign-off run's load it would still take about 32 CPU minutes at typical, against 15. The curve and reach points, each a ring start of its own (see the note "Model bench: tuning curve from one ring start read off by up to 0.6 %"), and the tracking run are most of what is left.

## Also seen

A 1 ns and a 2 ns bound on the step of the cold start deck at N = 8 took 15.0 s and 14.0 s against 17.1 s at 500 ps, so the long runs keep 500 ps.
