# qbuf: silent at the fast corner at 125 C

## What failed
At ff, 125 C and 1.89 V with N = 8 the ring ran, but clk0 stayed at 1.89 V with no edge in 50 ns at trim 0 with band 0 at vctrl 0.5 and 0.9 V and band 15 at 0.5 V. At trim 32, band 8 and 0.9 V it only just switched. The fb tap comes through a qbuf too, so fb and the loop stopped.

## Cause
The DCVSL level shifter's input nfets saw only the ring's swing, which is smallest at that crossing, while its cross-coupled pfets were driven from the full supply and are strongest there. Sizing the pair and the pfets could only trade this limit against duty cycle and delay (doc/failures/qbuf-low-swing.md, ring-qbuf-low-swing.md).

## Trial
Each input reached its own inverter through a 50 fF MIM capacitor, and a high-po resistor from the inverter's output to its input holds the input at the inverter's trip point. The gate follows the ring's swing about that point at every corner and common mode, so nothing is ratioed against the supply. With a 406 MHz trapezoid about the ring's common mode at ff, 125 C, one qbuf with its clkbuf_8 load switches down to 0.21 V of differential swing, against 1.35 V from the ring at N = 8, trim 0, band 0 and vctrl 0.5 V there.

The oscillator bench with that qbuf (schematic) gave these swing margins. At typical the run used an earlier version of the bench, whose drive stopped at 0.21 V and which also read N = 16 at trim 63 at -40 and 125 C. A threshold at the drive's smallest step makes the margin a lower bound.

| run | smallest ring swing (V) | qbuf threshold there (V) | swing_margin_pct |
|---|---|---|---|
| typical | 1.502 at 125 C | 0.21 or less | 613.7 |
| slow | 1.650 at 125 C | 0.116 (0.628 at -40 C, against 2.173 V) | 246.2 |
| fast | 1.348 at 125 C | 0.05 or less | 2590.6 |
| ff, 125 C, 1.89 V | 1.348 at 125 C | 0.05 or less | 2590.6 |
| ss, -40 C, 1.71 V | 1.650 at 125 C | 0.116 (0.628 at -40 C, against 2.173 V) | 246.2 |

At the ff, 125 C crossing every segment ran, clk0 included, with N = 8, trim 0, band 0 and vctrl 0.5 V at 406 MHz on a swing of 1.35 V. At the ss, -40 C crossing every segment and trim run ran too, N = 8 at trim 0 included (316 MHz).

## Status
Not in the design. With the AC-coupled qbuf the ring's drift at fixed codes at the slow corner rose from 1.83 to 2.88 % in the lock band (N = 8, band 3), and to 3.25 and 3.43 % in bands 3 and 2 with a first version of the ring's tail filters (oscillator bench, schematic), against the 3 % of the drift row. The DCVSL qbuf stays, so the swing margin is open. The cause of the drift's rise was not traced; the coupled qbuf no longer loads the ring with its input pair's gates, whose charge follows the threshold voltage with temperature, which is our first suspect.
