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

None was found for that qbuf. We took it then that a qbuf needed a shorter delay from the ring crossing to the
output, rather than larger devices alone, since its input pair loads the ring directly. The present qbuf's fix
is in the last section.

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

## Split of the mirror-load qbuf, and the fix

With the quadrature row judged at every corner, the slow corner missed: 29 samples ran, five over 12 ps (12.12
to 16.21 ps), mean 9.49 ps, standard deviation 3.27 ps (quad bench by hand, schematic, with the 50 fF on the
clock net). A gate offset of 20 mV on each device of one qbuf in turn (nominal devices, slow corner, band 2 at
0.766 V, in a copy of the netlist) moved its rising output edge by 0.42 ps/mV for the input nfet on inp,
0.26 ps/mV for the mirror pfet that lifts b, 0.15 for the select NAND's nfet on b, 0.14 for the mirror's diode,
0.11 for the output NAND's pfet on x and 0.07 for the follower on b. With the kit's threshold mismatch for each
device's area (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8 over the square root of the area) that is
1.8, 2.0, 0.9, 1.0, 0.6 and 0.6 ps, 3.2 ps rms for one edge, about 4.5 ps rms for a spacing between two qbufs.

Attempts at the slow corner on the same 30 draws (quad bench by hand, schematic):

| attempt | worst | over 12 ps | mean, sd | duty, nominal |
|---|---|---|---|---|
| (1) input pair, foot and followers twice as wide, mirror at 4/0.3, select NAND twice as wide | 10.07 ps | 0 | 5.29, 2.20 ps | 47.61 to 47.73 % |
| (2) as (1) with the mirror at 8/0.6 | 12.02 ps | 1 | 5.90, 2.37 ps | 45.00 to 45.12 % |
| (3) the mirror alone at 4/0.6, select NAND twice as wide | 19.58 ps | 12 | 10.21, 4.16 ps | 43.55 to 43.61 % |
| (4) as (1) with the select NAND's pfets at 1.6 | 10.06 ps | 0 | 5.21, 2.18 ps | 50.42 to 50.54 % |
| (5) as (1) with the select NAND's pfets at 1.2 | 10.00 ps | 0 | 5.18, 2.17 ps | 54.17 to 54.30 % |

The longer mirror of (2) and (3) slows node a more than its matching gains. Attempt (4) is the design: the
level shifter's devices at twice the width (the mirror at twice the width and its length kept), so every one of
them has twice the area, and the select NAND's ratio retrimmed for the duty cycle. Its 30 samples read at most
7.79 ps at typical, 10.06 ps at slow and 6.57 ps at fast, and 10.49 ps at ss, -40 C, 1.71 V and 9.88 ps at
ff, 125 C, 1.89 V, where the former qbuf read up to 16.21 ps. The wider input pair and followers load the ring,
so the slow corner's highest frequency fell from 976.4 to 935.4 MHz (oscillator bench by hand).
