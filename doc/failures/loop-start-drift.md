# Loop bench: transistor cycles started while fb's period still moved

## What failed
The loop bench's ten transistor cycles started four reference cycles after ctrl's band write, and their only
closed-loop check was a correction of the right sign from a start of 50 to 200 ps either way. A ring whose
period still grows at the release drifts towards zero on its own from a late start, so that check would pass
a dead pump. With the ring's tail filters in, the cycles moved away from zero at typical and fast.

## Cause
The band plates that the band write switches take several reference cycles to settle. In the pre-run of the
whole-loop bench at the slow corner (on c69eff7, cosim built with --x-initial-edge) fb's period changed by
+223, +45, +5.3 and -0.3 ps over the four cycles after the band write. At typical the twin below gave fb
periods of 19931.3, 20004.4, 20004.9, 20006.0, 20004.9 and 20004.9 ps after the band write. A second move
comes at the release itself: when ctrl drops trim_load with pump_en, the pump-off twin's period steps from
20004.9 to about 20012 ps at typical (the trim filter's bypass opening), and stays there. The model used to
start at the period before the release, so it missed that step.

## Fix
The bench writes a wait before the release (six cycles at first, eight now), and the twin, the same deck with the pump's enable held low by the
bench, must show a steady fb period before the release: a line through its last five periods may move by
at most 0.5 ps a cycle (row start_drift, from start_drift_ps, so a start that is not steady fails that row
rather than stopping the bench). A first version bounded each change of period instead, and failed at typical on 1.14
ps, because a settled period reads about 1 ps up and down from cycle to cycle at the 25 ps step. The pumped
run is placed from the twin's edges, and its correction is judged relative to the twin, which carries the
plates' tail and the step at the release. The model's ring runs at the twin's mean period over the ten
cycles.

At typical (loop bench by hand on c7fa8b0) the start
drifted by 0.103 ps a cycle, the twin moved 122.26 ps away from zero over the ten cycles, and the pumped run
corrected from 100.68 ps by 82.47 ps, so the pump's own share was 204.72 ps against the model's 205.76 ps
(ratio 0.995). The model error on that start was 13.93 %, against 25.36 % in the clean-clone run of .ci/run on
dc5d7ba.

## The window depends on fb's start phase
At the slow corner the start drift read 0.492 ps a cycle in the clean-clone run on 31272ed and 3.906 ps on
413d558, whose only change for this bench is the start of its tuning runs. That start moved the lock voltage
by about 0.6 mV (to 0.7370 V in band 2), and the twin's operating point with it. By hand, the same twin deck
started 0.6 mV higher put fb's first edge at 25.605 ns instead of 28.958 ns, so the divider came out of its
operating point in another state. The band write comes on a fixed reference edge, so fb's phase decides which
of its periods fall in the five before the release. On 413d558 the window opened on the last period still
settling from the band write: 20002.6 ps, then 20020.1, 20020.6, 20020.8 and 20021.9 ps, after 22718.2 and
19849.7 ps across the write. The four settled periods still rise by about 0.6 ps a cycle, so one more cycle of
wait would not meet the 0.5 ps bound either. At the crossings the five periods scatter by 2.5 to 3 ps from one
cycle to the next (0.698 ps at ss, -40 C and 0.567 ps at ff, 125 C), so there the bound sits inside the
reading's scatter.

The bench now writes a wait of eight cycles rather than six, so the five periods start two cycles later and
leave the band write's last step out whatever fb's phase. On 413d558 with that wait the slow corner read
0.448 ps a cycle (loop bench by hand, 20.4 CPU minutes), with the settled periods at 20020.8, 20021.9, 20022.2,
20022.3 and 20021.8 ps. What is left there is the plates' slow tail and the reading's scatter, so the slow
corner still sits close to the bound. With the pump's cascode decoupling as well (30fc11f, loop bench by hand)
the start drift read 0.198, 0.448 and 0.326 ps at typical, slow and fast, and 0.503 ps at ss, -40 C, 1.71 V,
where it still misses. The two extra cycles did not raise the bench's cost measurably (19.4 to 21.5 CPU
minutes a corner). The hot crossing was not run with the longer wait.
