# Start-up bench: 107 CPU minutes a corner once the ring runs early

## What failed
On the bias of four times the reference currents, the eight start-up runs at the typical corner took 6412 s of CPU
(107 minutes), against about 15 minutes a corner that the sign-off run can give this bench. The ramp runs took 634 to
973 s of analysis and the standby runs 596 to 1074 s. On the previous bias the same eight runs took 844 s. At the slow
corner four of the runs took 300 to 633 s each (1824 s in all), and at the fast corner two took 1408 and 1247 s.

## Cause
The ring now oscillates from 150 to 600 ns after the reference point, at first slowly, and its period settles only 300
to 500 ns later (doc/failures/startup-ring-sink-tail.md), and every run goes on to its start and eight fb periods
beyond, or to the end of the run. 76 to 94 % of each run's 12420 to 21756 points are in steps under 100 ps, with a
median of 30 to 43 ps. Band 15, whose ring is 1.8 times slower than band 0's, takes only 14 to 17 % longer steps, so
the sharp edges of the qbufs, the output loads and the dividers set the step, not the ring. A further 24 to 31 % of
the time points were rejected. A time point cost about 32 ms at 4516 equations, three quarters of it in device
evaluation.

On the previous bias the ring stayed still for most of each run, and the 500 ps step bound carried it.

## Tried
ngspice's device bypass (`.option bypass=1`) on the ramp run at N = 8, band 0, typical, took 551 s of analysis against
730 s in the bench's run and 550 s in a rerun without it on a less loaded machine, so it saved nothing measurable. It
moved the start from 958.1 to 979.9 ns and the ring frequency from 551.63 to 546.66 MHz, probably because bias devices
that creep by less than the bypass tolerance keep stale currents. It was not kept. The same deck's CPU time moved by a
third with the machine's load, so the figures here compare runs only roughly.

## Status
Open. No change to the bench was found that keeps its eight runs, no initial condition, the 1000 ns limit and the
steady criterion and reaches 15 minutes at this bias. The runs' cost follows the time from the first swing to the
settled start, so a bias that settles sooner shortens both.
