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
Not applied yet. The off plates need a weak DC bias that leaves them floating at 800 MHz, for example a long
device to a mid-rail level that is turned off with the switch on, sized so that the added junction capacitance
keeps the band overlap at the slow corner (20.8 % against 20 %). Until then the row is listed with its value.
