# Start-up bench: 100 CPU minutes a corner

## What failed
The eight start-up runs took about 100 CPU minutes at the typical corner, well over CI's share. A ramp run at
N = 8 took 1181 s (band 0) and 1215 s (band 15) of analysis, and the standby runs 461 to 637 s.

## Cause
Every run took a point every 50 ps from its start to its end: 39711 points for a ramp run and about 22000
for a standby run. At the present bias the ring is still for most of each run, so the step bound and not
the truncation error set nearly every step. A point cost about 20 ms, two thirds of it in device
evaluation and a seventh in factoring with ngspice's default sparse solver. Every run also went on to
1080 ns after its reference point, however early its start had settled.

## Fix
The step bound is 500 ps. While the ring runs, the truncation error keeps the steps near 40 ps at typical,
close to what they were under the 50 ps bound. The deck uses KLU, which factors in about half the time, and the
static logic levels come from kit tie cells (two resistors) in place of buffers (six transistors). ngspice runs in
pipe mode, and the bench stops the transient every 50 ns after the reference point, judges the waveform so
far, and ends the run once its start is followed by HOLD fb periods. A run that never settles goes on to its
full length and is judged as before.

At the typical corner the eight runs now take 2285 to 5633 points and 844 s of CPU in all, and at the slow
corner 418 s. At the fast corner they take 2547 s, because in six runs the ring reaches full swing 845 to
995 ns after its reference point and runs to the end without settling, at 4698 to 11688 points and many
rejected steps. In the two standby runs at N = 16 and the typical corner, whose ring starts about 985 ns
after release, the first cycle of full swing moved by 0.3 ns or less from the 50 ps runs through the three
changes together, and by at most 2.5 ns at any one of them. A 1 ns bound was tried too. It saved a quarter
of the points but moved the first cycle of half a volt by up to 6.3 ns, so the bound stayed at 500 ps.

The bench has since moved to judging every 25 ns, on fb periods, and the cost on the later bias is in the
failure note "Start-up bench: 107 CPU minutes a corner once the ring runs early".
