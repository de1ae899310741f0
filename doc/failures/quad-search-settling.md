# Quadrature bench: the search for 800 MHz read the ring before its band plates had settled

## What failed

In the sign-off run of the quadrature bench at the typical corner, 10 of the 30 mismatch samples stopped
because the measured run was 0.5 % or more below 800 MHz (794.2 to 796.0 MHz). The other 20 ran at 796.1
to 798.3 MHz, and nominal devices ran at 798.0, 796.4 and 800.4 MHz at typical, slow and fast. Every miss
was on the low side, and each sample cost about 2.5 CPU minutes.

## Cause

Every transient of the search started the ring afresh and read clk0 over one or two periods from 2.5 ns.
A hand run of one mismatch draw at band 5 and a fixed vctrl (12.5 ps steps) shows clk0 at 809 MHz over
the first 2.5 ns, 793.6 MHz at 5 to 7.5 ns, 791.5 MHz at 12.5 to 15 ns and 790.9 MHz from 22.5 ns on, with
the spacing error falling from 12.6 to 9.4 ps. At 20 ps steps the frequency was the same within 0.05 %, so
the step was not the cause, and repeated transients in one run gave the same edges, so the draws were
kept. Probing the band bank of stage 0 showed the off plates on the p side at 1.14 and 1.38 V in the
first 2.5 ns, rising to 1.65 and 1.67 V by 20 ns, while those on the n side stayed within 20 mV of their
running level. The deck's kick holds p0 at 0.75 vdd and the other stages at their rails in the operating
point, so an off plate starts up to 0.7 V away from where the running ring leaves it, and its keeper
takes about 15 ns to bring it back. The search therefore saw the ring up to 2 % fast and set vctrl too
low, and the measured run, taken from 5 ns, still averaged part of the fall.

## Fix

The ring now starts from a small kick in its own mode around mid swing (every ring node at 0.28 vdd plus
or minus half of 0.06 vdd times the cosine of its 45 degree step), so the plates start near their running
level. The same draw then held within 0.03 % of its final frequency from 5 ns on. The search and the
measured cycles also share one transient, paused at each check for a Newton step on vctrl, so the plates
settle once, and the measured cycles start 2.5 ns after the last step. The tolerance of the measured
cycles is still 0.5 %.

A check 2 ns after a step still reads part of the settling of the step before it, so a secant over a small
step is mostly that settling. With secants over steps of 20 mV, one sample of a trial qbuf four times as
wide read 796.2 and 797.9 MHz 21 mV apart, took a slope of 76 MHz/V against about 178, and ended at
804.0 MHz. The slope now comes only from steps over 50 mV, and the same sample then ended at 800.7 MHz.

In the run of 30 samples after these changes (quadrature bench, schematic, typical corner) every sample
gave a figure, at 797.6 to 800.8 MHz, for 44 to 81 CPU seconds a sample (66 on average). Sample 8 read
22.27 ps at 797.7 MHz for 143 CPU seconds in the sign-off run before, and 21.87 ps at 800.8 MHz for 77
CPU seconds after. A 40 ns run by hand of that sample at the same band and vctrl read 21.70 ps over 25
cycles, each cycle's worst between 21.44 and 21.70 ps, so the 10 cycles the bench now measures (20
before) catch the same figure.

With its samples run at the slow corner as well, sample 20 there stopped at 795.37 MHz. Its checks after large
steps still read part of the settling (830.5 MHz at vmid, then 806.2, 793.8 and 794.9 MHz), so the third
step left it 0.6 % low. The search now takes at most five steps, and the same sample ends at 800.1 MHz and reads
3.45 ps (by hand on the present qbuf). A check only costs time when it is taken.
