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

Later trials ran the bench's own deck for the standby run at N = 16, band 0, typical, in batch mode to a
fixed length, one option changed at a time (by hand on d700329's deck). CPU time per Newton iteration moved
from 1.5 to 3.0 ms with the machine's load, so the iteration count compares them better than the seconds.
The start in the last column is judged on fb periods over the first 1000 ns, as the bench now judges.

| options | length | accepted points | rejected | Newton iterations | analysis | result |
|---|---|---|---|---|---|---|
| bench's own (trap, reltol 1e-3, trtol 7) | 1100 ns | 24239 | 9438 | 165329 | 492 s | 818.5 ns, single periods scatter by 0.19 % rms |
| itl4 = 40 | 1000 ns | 20844 | 8268 | 143077 | 267 s | no fewer iterations a point |
| gear, second order | 1100 ns | 40470 | 19571 | 258056 | 692 s | slower |
| reltol 3e-3 | 1100 ns | 10809 | 4194 | 96329 | 253 s | 830.2 ns, single periods scatter by 0.94 % rms |
| trtol 30 | 1000 ns | 5140 | 1570 | 67000 | 145 s | ring periods 925 to 1179 ps, no start |
| reltol 1e-2 | 1000 ns | 2711 | 366 | 58207 | 122 s | no start |
| reltol 3e-3, trtol 10 | 1000 ns | 4806 | 1448 | 61953 | 92 s | ring periods scatter by 11 %, no start |
| reltol 3e-3, trtol 20 | 1000 ns | 2823 | 463 | 57969 | 97 s | no start |

Above trtol 7 or reltol 3e-3 the steps grow to a sixth of the ring period or more, and the ring's frequency
is lost. The whole bench with reltol 3e-3 took 20.4 CPU minutes at typical (by hand, with an earlier form
of the fb judgement), but at N = 8 the mean ring period over eight cycles still wandered by 1 % either way,
as much as the tolerance, so the standby run at N = 8, band 15, had no start, and that option was not
kept. Gear integration and a larger Newton limit saved nothing.

Where the CPU goes in the standby run at N = 16, band 0: 3166 of its 24239 points come before 400 ns.
The ring first swings 0.5 V 110 to 150 ns after the reference point, or up to 480 ns before it in the ramp
runs at band 0, and from there on the truncation error holds the step near 31 ps, about 30 points a ring
cycle, at 4.9 Newton iterations a point. So nearly all of the cost is the 700 to 960 ns from the first
swing to a start that the bias sets. The clkbuf_8 loads are 80 of the deck's 771 transistors, so leaving
them out could save a tenth at most, and they were kept.

## Status
Open. The bench now judges fb's period rather than single ring periods, every 25 ns rather than every 50 ns,
and sends its eight runs out at once on the machine's ngspice slots, at ngspice's default tolerances. On
b6fe9ee it took 48.4 CPU minutes at typical, 30.8 at slow and 66.6 at fast (`signoff sim` by hand, one
corner at a time, with other benches sharing the machine), against 107 minutes at typical before and the 15
that the sign-off run can give it. Each run still holds the running ring for 700 to 960 ns, and those
points set the cost. No change to the bench was found that keeps its eight runs, no initial condition, the
1000 ns limit and a 1 % judgement of the frequency and reaches 15 minutes at this bias. The runs' cost
follows the time from the first swing to the settled start, so a bias that settles sooner shortens both.
