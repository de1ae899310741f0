# Start-up bench: a slow creep of the bias passed the ring's judgement

## What failed
On a bias deck by hand (the bias with the ring's diodes and mirror gates on its current pins, d7d9ac1), the ring's
tail current reached 96 % within 1.2 us of a standby release at N = 8 at the typical corner and then crept by
another 4 % until about 3 us, while the start-up bench read 972.1 ns for its standby runs at N = 8. The
sequencer counts its first band from 1.12 to 2.08 us after the release, where one count at N = 8 is 2.1 % of
frequency, so such a creep can steer the search.

## Cause
The bench judges fb's period against the median of its last four periods and ends a run eight fb periods after
the start. A creep of 4 % over 2 us moves fb's period by under 0.1 % a period, so it passes. The creep came from
the booster gate (doc/failures/bias-startup-settle.md).

## Fix
The bench also runs the bias alone, with the ring's diodes and mirror gates on its current pins, for 3 us after
the supply ramp or the standby release at N = 8 and 16, and prints bias_settle_ns, the last time the mirrored tail
current is more than 1 % off its mean over the last 100 ns. The row bias_settle of the project's own holds it
to the sequencer's wait of 1000 ns. The four runs cost about 25 CPU seconds a corner.

## Status
Fixed. On the design before the bias repair these runs read 1109.9 / 1316.0 / 1518.5 ns at typical / slow /
fast, and after it 586.6 / 722.4 / 486.5 ns (by hand).
