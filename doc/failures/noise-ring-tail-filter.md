# Noise budget: the ring's own tail filter and the V2I sinks

## What failed

With the ring's tail and V2I sink gates first filtered (2.1 Mohm of res_high_po on about 15 pF at the tail,
0.42 Mohm on the trim tail's gate) and the V2I sinks at l = 2, the tail noise deck at the typical corner (N = 16,
band 6, vctrl 1.0 V, ring supply held at 1.25 V, S_i/f^2 over 100 kHz to 10 MHz) fell only from -237.6 to
-244.0 dB. The tail filter's own resistor gave 61 % of what was left, the trim filter's resistor 6 % and the
vctrl-side sink xs1 15 %.

## Cause

Above its corner the filter's resistor puts a noise voltage on the gate that falls as 1/(R C^2), and the tail
converts it with its full gm of about 16 mS. C cannot grow much, because the iring diode alone charges it at
power-up. On the trim tail's 3.5 pF a short filter added more resistor noise than it took out of the trim
path. The sinks' own channel noise, half of it thermal, reached the ring through the V2I output mirror.

## Trial

The trial design (commit 1718978) has the tail filter at 21 Mohm of res_xhigh_po on the same 15 pF, the trim
tail's gate unfiltered, the sinks at l = 4 with 0.2 V of source degeneration, four native units a side and an
output mirror ratio of 2.5. The same deck gave -256.6 dB, 19 dB below the landed design, led by the tail mirror
(25 %), the V2I diode (20 %) and the bias's trim sink (17 %). The model bench at the typical corner on that
design estimated 2.46 ps of jitter (from simulated sensitivities and device noise), 1.89 ps of it from the
bias path and 1.43 ps from the ring, with the loop bandwidth at 2.88 to 3.44 MHz. It went out again with its V2I, which broke the
overlap and drift rows at the slow and fast corners (ring-v2i-common-part-drift.md). The filter and the sink
sizing do not depend on that V2I.

## Second trial

The filters alone, with every device at its former size: the gates of the pfet tail
mirror (xtring, xsring) and of the V2I sinks (xs1, xs2) sit behind eight 2.4 Mohm segments of res_xhigh_po
onto a 13 pF pfet or nfet MOS capacitor to the mirror's source rail, bypassed by a transmission gate while
trim_load is high. A first version, which also moved the trim's share of the V2I into the tail's own trim
mirror (xttrim at 12.5 x itrim, no xstrim), gave 8.03 ps of jitter at the typical corner in the noise budget
run alone (17.58 ps for the design before the filters in the same kind of run, both estimates from simulated
sensitivities and device noise), with the V2I sink xs1 85 % of what was left. That version, with the sinks
at four times their area added and the AC-coupled qbuf, moved the drift at the slow corner over 3 %, so the
trim mirrors and the sinks are back at their former sizes.
In the clean-clone run of .ci/run on b456c9a the model bench estimated 6.16 ps of jitter at the typical
corner (5.92 ps from the bias path, xs1 82 % of the tail noise) and 4.81 ps at slow, but the loop bench's
transistor run failed at typical and fast (doc/failures/loop-tail-filter-kick.md), so the filters are not
in the design either.

## Fourth trial

The same filters with half-size dummy switches on the filtered side, first with the bypass at w = 1, were run
on the loop bench that starts from a steady fb period (doc/failures/loop-tail-filter-kick.md). The model bench
at the typical corner (`signoff sim` by hand, schematic, bypass at w = 1) estimated 5.217 ps of jitter, 4.997
ps of it from the bias path and 1.356 ps from the ring, with xs1 94.3 % of the tail noise. Every model row
was met there: bandwidth 3.026 to 3.278 MHz, peaking 0.398 dB, cold start 11.75 us, tracking 4.89 ps
and hold 7.452 %. The run took 16.7 CPU minutes, against 13.6 in the clean-clone run of .ci/run on 31272ed.
The loop bench's start drift then missed at typical, and with the bypass at w = 2 at slow and fast, so the
filters are not in the design. With the bypass at w = 2 the model bench at slow (by hand as above) estimated
4.871 ps, 4.553 ps of it from the bias path and 1.567 ps from the ring, and met every model row: bandwidth 3.086
to 3.394 MHz, peaking 0.321 dB, cold start 12.83 us, tracking 21.1 ps and hold 6.381 % (13.4 CPU minutes,
against 12.4). At fast it estimated 5.351 ps (5.183 ps from the bias path, 1.213 ps from the ring) with
bandwidth 3.195 to 3.440 MHz, peaking 0.471 dB, cold start 10.81 us, tracking 14.43 ps and hold 8.981 % (19.8
CPU minutes, against 16.3). xs1 led the tail noise at both (92.0 and 95.7 %). The model bench was not run at
typical with the bypass at w = 2.

## Fifth trial

With the filters at w = 2, the V2I of the K_vco note's attempt 9 and the loop bench's wait of eight cycles (on
5f191a1, by hand), the model bench estimated 5.28 ps at typical and 4.895 ps at slow and met every model row:
bandwidth 2.839 to 3.085 and 2.911 to 3.301 MHz, peaking 0.418 and 0.335 dB, cold start 12.57 and 12.39 us,
tracking 4.1 and 15.61 ps, hold 6.857 and 6.213 %. The fast corner was not run to its end. The loop bench's
model error missed at typical and fast on that design (doc/failures/loop-tail-filter-kick.md), so the filters
are still not in the design.
