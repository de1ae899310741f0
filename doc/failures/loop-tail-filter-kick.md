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
