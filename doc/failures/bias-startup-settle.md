# Bias: start-up settling, the attempts that were not kept

The candidate is a change of spice/bias.spice: the cold booster's diode and legs at w = 1, an off switch on vbxc,
eight short cb injector units, a hold level for the ns follower from beta multiplier copies cut by ns_b, and a
w = 8 ring-gate bypass nfet with a half-size dummy. It is not in the design yet (Candidate, below). The attempts
below were made on the way to it.

All figures here come from hand decks of the bias alone (schematic) with the bias testbench's loads, a 1 us supply
ramp or a standby release, N = 8 and 16, trim_load high and code 32, run for 4 us after the reference point. A
start is the last time the ring sink's current (iring plus itrim) is more than 1 % off its value 1.05 us after the
reference point, which follows the start-up bench's judgement within about 30 ns on the base design (963 to 971 ns
against its 972.1 ns at typical). The crossings are ss, 1.71 V, -40 C and ff, 1.89 V, 125 C.

## Stronger follower alone

A w = 4, l = 0.15 follower with half the sense device (xns_pd m = 2) moved the starts by 0 to 35 ns. The follower
is not what holds vbnn low. While the legs are off, ns sits where the sense device sinks the few nA of the pull-up
chain, which puts vbnn near 0.55 V at typical against 0.675 V in operation.

## Hold level too high

Beta multiplier copies of twice the kept size (2 uA at N = 8) held vbnn at about its working level at the slow
corner, where the beta multiplier's current is high against the ring's. ns then took 1.0 to 1.2 us to fall at N = 8,
and the DAC gate pull-down on ns held itrim up to 63 % high until then. At ff, 1.89 V, 125 C and N = 8, with 1.8
times the kept copies ns stayed high for good and iring settled 4 % high (9 % with 1.95 times), and with 1.65 times
it fell only after 1.3 us. The
kept copies (1 uA at N = 8, typical) leave a margin of 1.5 to 1.8 there. Copies of the falling reference (vcp) in
place of the beta multiplier were no faster at the same margin, and at 1.5 times their size ns stayed high at
several corners.

## Falling-reference legs at w = 1 or l = 1

Shrinking the vcq legs and diode as the booster's were (w = 1) took another 50 to 125 ns off the starts, but moved
the settled ring current by -0.4 to -1.0 % depending on corner and temperature, because the legs then run at four
times the current density. w = 2 and l = 1 (the same W/L) took 45 to 125 ns off and moved it by 0 to +0.8 %
(ff at 125 C). Either would move the oscillator bench's drift, and neither was kept.

## Wide bypass switches without the dummy

A w = 8 nfet and a w = 8 pfet across the ring-gate filter, and the same across the trim filter, gave the kept
starts. When trim_load fell they moved vbnr by -0.41 to -0.50 mV and vtf by -0.60 to -0.95 mV (typical, slow,
fast), against -0.025 to -0.043 mV and -0.039 to -0.081 mV with the small switches. That moves the ring current by
-0.4 to -0.6 %, which the 18 us ring-gate filter then pulls back while the loop locks. The trim filter's switches
hardly change the start and were left small. For the ring gate, these were tried and not kept:

| change | vbnr step when trim_load falls | cost to the start |
|---|---|---|
| w = 8 nfet gated by a 300 ns falling edge | -0.44 to -0.49 mV | none |
| the above with a pfet of w = 6 to 14 on the inverted edge | -0.14 to -0.37 mV | none |
| w = 8 nfet gated by a slow copy of ns, small switches kept | as with the small switches | 45 to 95 ns at typical and slow, 0.4 to 0.9 us at ss, -40 C |
| nfet of w = 2 or 3 | -0.10 to -0.20 mV | 10 to 12 ns with w = 3, w = 2 not timed |

The slow edge did not help. With it, vbnr kept falling for the 200 ns in which the gate went from 1.3 V to 0.2 V,
after the nfet was off, so its overlap capacitance and not its channel charge moves vbnr. The kept half-size dummy (w = 4, drain and source on vbnr, gate on load_b) leaves +0.029 to +0.056 mV at
the three corners and both crossings.

## Candidate

With the candidate the start-up bench read 747.1 / 859.2 / 623.3 ns at typical / slow / fast (44.8 / 32.7 / 62.0
CPU minutes, `signoff sim` by hand, one corner at a time), against 972.1 / 1085.0 / 1013.0 ns, so every run met
the 1000 ns row. The bias testbench's restart from standby at N = 8 fell to 0.843 / 1.028 / 0.666 us. The
oscillator bench met every row at typical and slow (drift 1.39 and 2.22 %, K_vco spread 18.26 and 28.23 %, the
slow one already open), but at fast it stopped with "the ring does not oscillate about 0.6 V" in its K_vco
points. The cause is not traced, so the candidate is not in the design. The model, loop and trim benches did not
run on it.

## Status

Open. The candidate must first pass the oscillator bench at fast. On hand decks the cold crossing then starts in
0.92 to 1.07 us (base 1.8 to 2.4 us): the beta multiplier
and the falling reference take until about 600 ns there.
