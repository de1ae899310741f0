# Ring: the bottom plates of the switched-off band capacitors float

## What failed
The whole loop at the typical corner ended 41.1 ps from zero phase (static phase error, limit 40 ps), while the
behavioural model from the same start left 2.7 ps. The error undershot to -54 ps and crept back for the rest of
the 1 us run, and vctrl kept falling by about 2.5 mV/us. At the slow corner the error held at -18.9 ps with
vctrl falling about 2 mV/us.

## Cause
A band capacitor that is switched off leaves its bottom plate on the drain of an off nfet, with nothing else to
set its DC level. Once the ring runs, the plate swings with the ring node, its junction clips the low peaks, and
the plate's mean level climbs for microseconds. The off capacitor's share of the load falls with it, so the
ring speeds up. An oscillator deck at the typical corner (band 5, vctrl 0.8835 V, ring, bias and six qbufs, 400
ns) showed the bottom plate of stage 0's largest off capacitor rising from 0.05 V to 0.14 V, and the frequency
rising from 802.11 MHz to 802.52 MHz (0.05 %). The loop follows with vctrl, and a ramp of 2.5 mV/us on 45 pF
takes about 110 nA from the pump, which is about 40 ps of phase error at 57.6 uA and 20 ns. The same drift
acts after any band change in the product, and its size depends on leakage, so on temperature.

## Fix
Each bank unit now has a keeper, an nfet of w = 0.42 um and l = 8 um from the bottom plate to vss, whose gate sits
at the V2I sink's diode voltage (vsink), just above threshold. It holds the off plate near vss through 1.2 to 2.8
Mohm (operating points at ss, 0.65 V gate), so the plate settles within tens of ns instead of microseconds, and it
parallels the switch when the unit is on, so it draws nothing.

A keeper gated by the ring supply (vring) was tried first. Its channel is strongly inverted, and its gate
capacitance of about 28 fF at l = 8 um (54 fF at l = 15 um) lands on the plate and partly switches the off
capacitor in. In a ring deck with ideal reference currents at the typical corner (N = 16, band 5, vmid) the ring
fell from 810 MHz to 769 MHz with that keeper and to 786 MHz with the vsink-gated one. The band overlap and range
are re-measured by the oscillator bench. The plate's settling and the static phase error have not been re-run
with the keepers.

The nfet keepers were too slow on the largest unit and let the ring drift for about a microsecond after a band
change; they were replaced by pfet pull-ups to vdd (doc/failures/ring-plate-keeper-slow.md).
