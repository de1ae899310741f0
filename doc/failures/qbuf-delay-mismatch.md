# qbuf: delay mismatch sets the quadrature error of the mismatch samples

## What failed

In 30 mismatch samples of the quadrature bench at the typical corner (schematic), 6 were over 12 ps
(12.06 to 21.87 ps), with nominal devices at 0.15 ps.

## Cause

Runs by hand of samples 4 and 8 at their own band and vctrl, saving the ring nodes, split the error at the
differential crossings of the taps that feed each qbuf (p0 - n0, p2 - n2 and their inverses) from the
delay of each qbuf. The ring taps were within 1.3 and 4.0 ps of a quarter cycle, while the four qbuf
delays, about 350 ps each, spread by 15.2 and 17.6 ps. The stage delays of the ring agreed within 3 ps.

The rising output follows node a of the level shifter, which falls as the input nfet on inp pulls it down
against the cross-coupled pfet that is still on, and then the other pfet lifts b. We take this ratioed
fight to be most of the 350 ps, though the delay was not split further. In runs by hand with nominal
devices, a gate offset of 20 mV on each device of one qbuf (a source in series with the gate, in a copy
of the netlist) moved its output edge by 0.40 ps/mV for the inp input nfet, 0.12 ps/mV for the pfet that
lifts b, 0.10 ps/mV for the nfet of the select NAND, 0.09 ps/mV for the follower on b and 0.05 ps/mV for
the other pfet, and under 0.01 ps/mV for the rest. With the kit's threshold mismatch for each device's
area this gives 1.7, 1.9, 0.6, 0.7 and 0.8 ps, 2.8 ps rms for one qbuf from thresholds alone.

## Attempts

Every device of the level shifter and the select NAND four times as wide (four fingers, mult = 4) kept
the ratios and halved the spread. Over the same 30 samples (quadrature bench, schematic, typical corner)
29 gave a figure, the worst 13.68 ps (sample 8) and only that one over 12 ps. Sample 20 stopped at
804.0 MHz under an earlier secant rule of the bench and gave 1.83 ps in a run by hand with the present
one. But the duty cycle fell to 45.8 to 47.7 %, and the four times larger input pair and followers on
every ring node slowed the ring (tuning runs by hand): at N = 16 and 0.9 V band 8 fell from 715.5 to 647.6 MHz at
typical, band 0 at 1.3 V from 980.0 to 862.2 MHz at slow, and band 15 at 0.5 V and N = 8 from 284.5 to
260.5 MHz at fast.

Two changes of the cross-coupled pfets alone were run on sample 8 only, since its qbuf spread was the
largest. Twice as long (half as strong, with the select NAND twice as wide) gave 29.1 ps and a duty cycle
of 35.6 to 38.5 %, as b rose more slowly. Two fingers (twice as strong) gave 29.9 ps and 51.3 to 54.8 %.
On that sample the present ratio of the pfets to the input pair matched the four rising edges best of the
three, and the same ratio sets the duty cycle.

## Fix

Not found yet. The qbuf needs a shorter delay from the ring crossing to the output, rather than larger
devices alone, since its input pair loads the ring directly.

## AC-coupled qbuf

The qbuf was rebuilt with AC-coupled inputs onto self-biased inverters for the swing margin at ff, 125 C
(doc/failures/qbuf-fast-hot-swing.md). Its delay from the ring's crossing fell from 394 to 297 ps (qbuf
bench, typical), but over the same 30 samples (quadrature bench, schematic, typical corner) the error ran
from 4.87 to 20.39 ps, seven over 12 ps (samples 8, 11, 16, 22, 23, 27 and 29), against 3.70 to 16.47 ps
and five over 12 ps with the DCVSL. With nominal devices it is 0.113, 0.18 and 0.065 ps at typical, slow
and fast. The spread was not split by device. The coupling removes the inverters' own threshold offsets,
so we suspect the select NAND, whose input edge from the small inverter is slow and whose ratio sets the
duty cycle.

On the qbuf with the mirror load (quadrature bench by hand, typical, d780056) the 30 samples ran from 3.73 to
15.65 ps, four over 12 ps (samples 5, 7, 19 and 20), and 0.242 ps with nominal devices. The spread was not
split by device.

At ff, 125 C, 1.89 V on f199d5f (quadrature bench by hand) the same 30 draws ran from 1.04 to 16.21 ps, seven
over 12 ps, against 1.01 to 11.64 ps at the typical corner in the sign-off run on 6832f04, with 0.446 ps for
nominal devices. The spread grows with temperature and the fast corner. No attempt has been made on it yet.
