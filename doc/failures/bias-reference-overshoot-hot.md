# Bias: the falling reference overshoots and restarts at ff and 125 C

## What failed
With the falling reference's injector made strong enough for the cold crossing (a native follower from vdd, gate
on cs), the bias at ff, 1.89 V, 125 C took 1.2 us to settle after a standby release, against 0.9 us before.

## Cause
Standby holds cs at vdd, so on release the follower drove cb at once towards vdd less a native threshold, about
1.2 V against cb's working 0.87 V. ca overshot to 0.5 V (working 0.35 V) before the sense pulled cs down. xcm1
then pulled cb down to 0.55 V, xcm2 and the vcp diode starved, and ca decayed through the reference resistor for
about 400 ns. Once ca fell below the sense's threshold, cs rose again and the reference restarted about 0.5 us
after the release. The ring current overshot to twice its value and dipped to 0.43 of it on the way.

## Fix
cs is clamped by a diode-connected copy of xcm2 over one of xcm1, so the follower stops near cb's working level.
The clamp's foot opens in standby, where cs waits at vdd, so it draws nothing there. A clamp of weaker devices
(w = 0.42) raised the level by about 0.1 V and brought the overshoot back.

## Status
Improved, not removed: the standby release at the hot crossing settles in 888.8 ns at N = 8 and 950.2 ns at
N = 16 on the start-up bench's bias runs (by hand), and the reference still overshoots by a smaller step. The
clamp costs the cold crossing's supply ramp some speed, since the follower then stops about 0.3 V below cb's
working level (975.5 ns).
