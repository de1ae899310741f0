# Start-up: the ring current settles at the limit on the faster bias

## What failed
With the bias of four times the reference currents, the start-up bench at the typical corner printed start_ns = 977.7
ns (at most 1000). Three of the four N = 16 runs started at 820.5 to 849.9 ns, followed by eight fb periods, and the
fourth (standby, band 15) at 825.0 ns without them. None of the four N = 8 runs had its start followed by eight fb
periods before the run ended 1085 ns after its reference point, so their starts (958.1 to 977.7 ns) were judged
against the median of the last 16 ring cycles while the period was still falling. Judged on the same waveforms cut off
50 ns earlier, these starts came out 15 to 26 ns sooner. Against a final period fitted to the last 300 ns of each run
(an exponential, tau 88 ns) they start at 983 to 1006 ns.

Four runs of the slow corner were made, and none had its start followed by eight fb periods. The standby run at
N = 8, band 15, had no steady start within its 1085 ns. The ramp run at N = 8, band 0, gave 1037.2 ns with its period
still falling by 0.6 % in the last 20 ns. The ramp run at N = 16, band 15, gave 961.2 ns and the standby run at
N = 16, band 0, 979.8 ns, and against fitted final periods their ring periods settle at 987 and 1005 ns. At the fast
corner the ramp run at N = 8, band 0, started at 756.1 ns, followed by eight fb periods, and the standby run at N = 8,
band 15, gave 975.4 ns without them, its period still 1.6 % above a fitted final period at the end of the run.

## Cause
Traces of the bench's own deck with the bias's nodes saved (ramp, N = 8, band 0) show two parts at the typical
and slow corners, and a third at the fast corner. Times are from the supply reaching 90 %.

| node | typical, within 1 % | slow, within 1 % |
|---|---|---|
| vbp, vbn (beta multiplier) | 381, 392 ns | 488, 509 ns |
| su falls | 372 ns | 461 ns |
| ca, cb (falling reference) | 410, 353 ns | 479, 454 ns |
| vcq | 507 ns | 593 ns |
| vbnn | 759 ns | 795 ns |
| iring pin | 788 ns | 798 ns |
| ring period | 995 ns (fitted final) | over 1037 ns |

Both traces are from the bench's own settings, and the typical one gave the bench's own start (958.1 ns).

First, the beta multiplier and the falling reference take about 400 ns (typical) to 500 ns (slow) after the supply.
Until then vcq stays near vdd, so the falling legs of the ring mix carry nothing, and the follower on ns holds vbnn
about 120 mV (typical) below its working value. Second, once vcq arrives, the rest of vbnn is charged into about
10 pF (xcg through the trim_load bypass, and the gates of xout_ring) by the vbnn diode's own transconductance.
Fitted over the last 300 ns at typical and N = 8, vbnn, the iring pin and vring settle with a time constant of 91 to
93 ns and the ring period with 89 ns, about the diode's C/gm at 8 uA in moderate inversion. At N = 16 the period settles
with 70 to 84 ns. At the slow corner and N = 8 the trim path is slower still: vtf and the itrim pin settle with 210
to 220 ns, against 130 ns for vbnn. The booster gate vbxc still falls by 0.35 mV/ns at the end of the typical
run, but the iring pin follows vbnn's time constant, so the booster's share of the ring current is small at 27 C
within the run.

At the fast corner (-40 C) the booster carries a large share, and its gate vbxc slews down from near vdd at about
1.2 mV/ns, as a few uA into the estimated 3 pF of leg gates on vbxc would. In the ramp run vbxc was still at 1.08 V
and falling when the run stopped 900 ns after the supply, while the iring pin had not yet moved with it, so that run's
start of 756.1 ns is likely early. The standby run starts with vbxc at 1.23 V from the standby operating point. There
vbxc reached 0.85 V at 900 ns, and the iring pin and vbnn still settled with a time constant of about 190 ns at the end.

The differential swing was within 10 % of its final value 270 to 350 ns before the period was within 1 %, so the
period sets every start. No run latched.

## Fix
None yet. Each part must get shorter: the references must be up well before 400 ns, vbnn and vtf must start their
last approach closer to their final values or through a smaller C/gm, and vbxc must not slew from vdd at the cold
end. A run stopped by eight fb periods cannot see a creep that has not begun, so a candidate should be judged on runs
that go on well past the start at the fast corner. A candidate is judged by this bench at all three corners and by
the oscillator bench's drift at every corner.

## Status
Open. At the slow and fast corners only the runs named above were made. On the present design (the pump on
the ring's reference, the V2I's own output mirrors and the mirror-load qbuf) the bench, now judging fb
periods, ran all eight runs at every corner by hand on b6fe9ee: 972.1 ns at typical, 1085.0 ns at slow
(three N = 8 runs with fb's period still falling by about 1 % a period at 1080 ns) and 1013.0 ns at fast
(standby, N = 8, band 0, whose period still crept after a first reading of 884.5 ns). doc/design.rst,
Testbenches, lists every run.

The bias repair of doc/failures/bias-startup-settle.md took the bench to 560.9 / 701.1 / 479.2 ns at typical /
slow / fast by hand, and the row is met.
