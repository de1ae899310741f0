# Loop bench: wrong-sign correction with the ring's tail filters

## What failed

With the ring's tail and V2I sink gates behind 19 Mohm onto 13 pF, bypassed while trim_load is high, the
loop bench's ten transistor cycles moved the phase error away from zero in the clean-clone run of .ci/run on
b456c9a: from 84.6 to 122.6 ps at the typical corner and from 50.9 to 109.5 ps at fast. At slow the run
passed (static phase error 17.1 ps, model error 18.3 %). The loop bench at typical on the same schematic, run
by hand, gave the same 84.6 and 122.6 ps.

## Trace

A deck of the bias, the ring and its qbufs at N = 16, band 8, trim 32 and vctrl 0.9 V (schematic) let
trim_load fall after 350 to 500 ns and read the ring's period over the 300 ns on either side, and the filtered
gates against their diodes. The step in frequency as trim_load falls was:

| Deck | typical | slow | fast |
|------|---------|------|------|
| ring's bypass alone, transmission gates | -33 ppm | | |
| ring's bypass alone, with dummy switches | +2 ppm | | |
| ring and bias, transmission gates | -24 ppm | +18 ppm | -32 ppm |
| ring and bias, with dummy switches | +11 ppm | +10 ppm | +16 ppm |
| design without filters | +306 ppm | | +450 ppm |

The ring's own bypass left -32 uV on iring_f and -45 uV on vsink_f at typical. At iring (0.65 V) and vsink
(0.73 V) the nfet of each transmission gate has about 1.1 V of gate drive and the pfet 0.7 V, so the nfet's
channel charge, about 0.4 fC to each side, sets the sign. The design without filters steps ten times further
the other way at the same instant: the bias's own bypass (xrbyp_n) leaves -34 uV on vbnr, iring rises by
39 uV, and the unfiltered tail follows, while the filtered gates hold. With the dummy switches what is left
comes from that same step through the trim mirrors (xttrim, xstrim), which are not filtered. At slow the
filtered ring was still settling from its start when trim_load fell (the gates recover through the bypass in
about 100 ns there), so those figures hold a few ppm of that. With band 6 written 100 ns before the fall, as
in the loop bench, the step at typical was -27 ppm.

The placed transistor deck of the loop bench at typical (the run above) was then rerun by hand with three
other rings:

| Ring in the same deck | First pumped error | After ten cycles |
|-----------------------|--------------------|------------------|
| filters, as in b456c9a | 84.6 ps | 122.6 ps |
| filters with dummy switches | 87.3 ps | 128.6 ps |
| filters with the bypass held closed | 134.9 ps | 178.4 ps |
| without filters | 218.4 ps | 203.1 ps |

So the bypass's charge is not the cause: the ring whose bypass never opens moves away from zero as well, and
the ring without filters corrects by only 15 ps on the same deck. In all four, clk0's period before the
release is 1251.9 to 1252.2 ps, so fb falls late by about 30 ps a cycle, where the start 1 mV below the lock
voltage accounts for about 4 ps. After the band write the period still grows by 1.3 ps over the 100 ns to the
release, as the band plates and the trim filter settle. The trim filter is kicked at the start, because
d_cosim's outputs stay low until ctrl's reset drives them: the trim code is 0 until 19.7 ns and trim_load low
until 29.7 ns, so the filter node moves by 2 mV and is still 0.06 mV off at the release. With the tail filters in, the same low trim_load opens the
ring's own bypass while the ring starts, which leaves -0.42 mV on iring_f that recovers over about 100 ns.
The sign of the ten cycles follows this free-running drift rather than the pump.

## Fix

Half-size dummy switches on the filtered side, driven by the opposite phase, take back the channel charge. In
the same deck at typical the ring's bypass then left -0.6 uV on iring_f and -1.7 uV on vsink_f (table
above). The placed deck still moves away from zero with them (second row of the second table), so the
filters stay out of the design. The loop bench needs a start in which the ring is steady at the release: every
logic pin at ctrl's reset value from the first instant, and a wait that covers the band plates.

## Later

With the cosim built with Verilator's --x-initial-edge, ctrl's outputs hold their reset values from the first
instant. The loop bench at typical on the ring without filters (by hand, same circuit as the clean-clone run of
.ci/run on dc5d7ba) then corrected from 102.85 ps by 84.38 ps over its ten transistor cycles, against 107.12 and
90.01 ps before, and the model error read 24.2 % against 25.4 %. The filters have not yet been run on that build.

## Fourth attempt: the filters on the steady-start loop bench

The filters went back on the ring as in b456c9a, with the half-size dummy switches on the filtered side. The
loop bench at the typical corner (`signoff sim` by hand, schematic) then met every row but start_drift: the
twin's fb period grew by 0.589 ps a cycle at the release, against 0.103 ps without filters. The pump itself
was right, with a ratio of 0.980 to the model and a model error of 15.22 %.

The ring's start moves both filtered gates through the tail and sink mirrors' gate-drain capacitance. In the
oscillator deck at the lock point (N = 16, band 6, vctrl 0.9886 V, trim 32) with trim_load low, iring_f sat
414 uV and vsink_f 262 uV below their diodes from the first 20 ns on, and the filter held them there, so the
ring ran at 1249.96 ps. With trim_load high the bypass took the offsets out and the ring settled at 1252.26
ps, 0.18 % slower. Through the w = 1 bypass iring_f settled in about 30 ns but vsink_f in about 50 ns, and it
still held 11 uV 140 ns after the start. The loop bench releases the pump 240 ns after its ring starts, so
the twin's period was still growing then. With the bypass switches at w = 2 (dummies at w = 1) vsink_f was
under 1 uV from 120 ns on, and the start drift fell to 0.127 ps.

The same offset explains why the pumped cycles move away from zero. The lock point comes from oscillator
runs with trim_load low, which read the ring with the start's offset held on its gates, 0.18 % fast. The
loop deck holds trim_load high until the release, so its ring runs at the slower, settled frequency, and the
twin moves 421 ps away from zero over the ten cycles (122 ps without filters). The pump's share against the
twin is the model's, so the pump is not at fault. The offset stays on the gates of any oscillator run with
trim_load low for the filter's 250 us, so every tuning figure of the oscillator and model benches reads the
ring with it. That bias has not been removed from the benches. Against the runs without filters the twins'
drifts grew by about 300 ps over the ten cycles at typical and fast (about 0.15 %), and not at slow.

Wider switches leak more onto the filtered side when hot. In an operating point at the typical corner the
filtered gates sat above their diodes by 285 and 300 uV (iring_f, vsink_f) at 125 C with w = 1, by 470 and
485 uV with w = 2, and by 33 and 22 uV at 27 C in both. An nfet-only bypass at w = 4 leaked the other way, by
2.05 mV at 125 C.

At the slow and fast corners the start drift then missed with the bypass at w = 2 as well, by 1.046 and
-0.934 ps a cycle, against 0.492 and -0.076 ps without filters. At slow the twin's periods over the five
cycles before the release were 20016.8, 20020.8, 20021.6, 20021.7 and 20021.6 ps, so the band plates were
still settling (the lock band is 2, written over band 8), as they were without filters, where the start drift
sat just inside its bound. In the oscillator deck at slow (band 8 to band 2 at 100 ns, trim_load high) the
filtered gates still held 5 to 6 uV 40 ns after the band step at w = 2 and about 1 uV at w = 4. From 40 to
60 ns after the step the ring's period at w = 2 was 0.075 ps shorter than without filters, which is about
1.2 ps of fb period. At fast the twin's fb periods scattered by 3 to 4 ps from cycle to cycle, both
before and after the release, against about 1 ps at typical.

| Loop bench | typical | slow | fast |
|------------|---------|------|------|
| start drift, no filters (CI on 31272ed) | 0.103 ps | 0.492 ps | -0.076 ps |
| start drift, filters, bypass w = 1 | 0.589 ps | not run | not run |
| start drift, filters, bypass w = 2 | 0.127 ps | 1.046 ps | -0.934 ps |
| twin's drift over ten cycles, no filters | 122.26 ps | 223.25 ps | 50.74 ps |
| twin's drift, bypass w = 2 | 421.44 ps | 216.07 ps | 343.08 ps |
| pump correction ratio, no filters | 0.995 | 1.009 | 1.004 |
| pump correction ratio, w = 1 / w = 2 | 0.980 / 0.976 | 1.010 (w = 2) | 1.002 (w = 2) |
| model error, no filters | 13.93 % | 8.88 % | 23.60 % |
| model error, w = 1 / w = 2 | 15.22 / 13.25 % | 8.95 % (w = 2) | 18.11 % (w = 2) |
| lock wander, no filters / w = 2 | 0.462 / 0.382 ps | 0.343 / 1.448 ps | 0.179 / 0.106 ps |
| static phase error, no filters / w = 2 | 11.263 / 11.12 ps | 7.689 / 7.681 ps | 7.560 / 7.458 ps |
| reference spur, no filters / w = 2 | -48.67 / -45.07 dBc | -52.42 / -52.43 dBc | -49.69 / -44.23 dBc |
| power, no filters / w = 2 | 8.232 / 8.227 mW | 6.595 / 6.595 mW | 10.087 / 10.084 mW |
| CPU, no filters / w = 2 | 20.4 / 24.1 min | 18.9 / 20.8 min | 23.4 / 27.6 min |

The filter runs were made with `signoff sim` by hand on the schematic, one corner at a time; the bypass at
w = 1 ran at typical alone (20.5 CPU minutes). The traces above are hand runs of the oscillator deck from the
bench's own run folders. On the same design with the bypass at w = 2 the oscillator bench met every row at
typical (drift 1.42 %, K_vco spread 16.13 %, swing margin 87.6 %, 20.3 CPU minutes), and the start-up bench
read 990.7 ns at typical (972.1 ns without filters, 35.5 CPU minutes against 31.3). With the bypass at w = 1
the oscillator bench read a drift of 1.50 % and a K_vco spread of 20.31 % at typical (19.9 CPU minutes). The model
bench's figures are in doc/failures/noise-ring-tail-filter.md. The oscillator bench was not run at slow and fast,
the start-up bench not at slow and fast, and the quadrature and trim benches not at all.

## Open after the fourth attempt

The filters are not in the design. Two things stand before a fifth attempt:

- the gates' recovery through the bypass at slow and fast. A bypass at w = 4 settles them within about 40 ns
  at slow, but leaks 0.8 mV across each filter at 125 C (typical corner). The slow corner's start drift also
  holds the band plates' own tail, which left it at 0.492 ps without filters.
- the oscillator runs with trim_load low, which read the ring 0.18 % fast at typical with the start's offset
  held on the filtered gates, so the lock point is not where the loop deck's ring runs.

## Fifth attempt: with the longer wait and the new V2I

The filters with the bypass at w = 2 were run once more on 5f191a1 together with the V2I of attempt 9 in
the K_vco note (doc/failures/vco-kvco-cold.md) and the loop bench's wait of eight cycles, all by hand with
`signoff sim` on the schematic. The start drift was then met at slow and fast, but the twin's ring ran 0.2 to
0.3 % below the lock point's frequency at every corner, and the model error followed it.

| Loop bench | typical | slow | fast |
|------------|---------|------|------|
| start drift | 0.003 ps | 0.137 ps | 0.348 ps |
| twin's drift over ten cycles | 629.94 ps | 500.65 ps | 646.46 ps |
| pump correction ratio | 0.936 | 0.975 | 0.939 |
| model error | 34.53 % | 12.10 % | 34.86 % |
| reference spur | -43.52 dBc | -50.05 dBc | -40.73 dBc |
| CPU | 23.5 min | 18.8 min | 27.3 min |

The model error at typical was met before, so the attempt fails on it. With the lock-point search run with
trim_load high, as the loop deck holds it before the release, the twin's drift fell to 310.58 ps at typical
(model error 14.69 %) but rose to 582.24 ps at slow (model error 25.38 %), so the held start offset is not the
whole of the gap between the tuning runs and the loop deck. That gap is not traced. On the same design the
model bench met every row at typical and slow, with jitter estimates of 5.28 and 4.895 ps (from simulated
sensitivities and device noise), the oscillator bench met every row at slow and fast (K_vco spread 19.07 and
22.91 %, drift 2.5 and 1.95 %), and the start-up bench read 995.2 ns at typical against its 1000 ns.

## Status

The filters are not in the design. A sixth attempt needs the lock point read in the state that the loop deck's
ring is in at the release, which the trim_load change above did not give at slow.
