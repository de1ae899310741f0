# Model bench: an hour of CPU a corner

## What failed

At the typical corner the model bench took 3404 s of CPU, and 31 minutes of wall time at MODEL_JOBS = 3 on a shared machine, where the sign-off run leaves it 20 CPU minutes.

## Cause

Its ngspice runs took 3471 s, of which the ring's tuning runs took 2144 s. For each of the five ratios they walked five bands, ran band 8 on its own and ran each of the three curve points from its own 20 ns start, and the vmid point ran a trim transient beside it. The ring deck costs 1.2 to 1.6 s of CPU per simulated nanosecond. The two detector gain runs held a 5 ps step over all of their 125 ns (25131 points, 210 s each), the kick run took 292 s and the tracking run 310 s.

## Fix

- The walk reads band 0 from the start of its own run, and the three curve points and the top trim code are four transients of one ngspice run (doc/failures/model-curve-settling.md, doc/failures/model-first-reading.md).
- The tuning decks, the detector gain deck and the kick run use KLU.
- The detector gain deck bounds the step to 5 ps from 0.5 ns before each cycle's first rising edge to 2 ns after its last, and to 50 ps in between, with the behavioural oscillator on nodes of its own as the bound. At N = 8 and 16 this took 81 s a run, and gave K_pd, the large-signal gain and the reset width within 0.3 %, 0.1 % and 0.7 ps of the 5 ps run.
- The kick run has 20 kicks, the fewest the method allows, and drops the buffers of the inputs that only the bias takes. It took 160 s, and L(1 MHz) moved by 0.07 dB.
- The ring drifts by six codes in the tracking run instead of eight. It took 251 s, the trim followed all six, and the excursion read 3.08 ps against 3.17 ps.
- The runs of N = 16 go first, with its tracking run and noise budget right behind them.

The bench then took 2126 s of CPU at the typical corner and 2011 s at the slow one, so it is still over its share. The tuning runs are most of it (1280 s at typical), and each curve point, the band 8 point and the trim point still needs a ring start of its own.

## Also seen

A 40 ps step at N = 8 took the walk from 118 s to 95 s only, and read band 7 0.25 % and band 15 0.19 % fast against 20 ps, so the tuning runs keep 20 ps.
