# qbuf: silent at the fast corner at 125 C

## What failed
At ff, 125 C and 1.89 V with N = 8 the ring ran, but clk0 stayed at 1.89 V with no edge in 50 ns at trim 0 with band 0 at vctrl 0.5 and 0.9 V and band 15 at 0.5 V. At trim 32, band 8 and 0.9 V it only just switched. The fb tap comes through a qbuf too, so fb and the loop stopped.

## Cause
The DCVSL level shifter's input nfets saw only the ring's swing, which is smallest at that crossing, while its cross-coupled pfets were driven from the full supply and are strongest there. Sizing the pair and the pfets could only trade this limit against duty cycle and delay (see the notes "qbuf: no output at the lowest ring swing" and "qbuf stopped at the slow corner at N = 8").

## AC-coupled trial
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

It is not in the design. With the AC-coupled qbuf the ring's drift at fixed codes at the slow corner rose from 1.83 to 2.88 % in the lock band (N = 8, band 3), and to 3.25 and 3.43 % in bands 3 and 2 with a first version of the ring's tail filters (oscillator bench, schematic), against the 3 % of the drift row. The cause of the drift's rise was not traced; the coupled qbuf no longer loads the ring with its input pair's gates, whose charge follows the threshold voltage with temperature, which is our first suspect.

## Fix
The cross-coupled pfets became a current mirror. The pull-up of b is a copy of the current that the input nfet on inp draws through a diode-connected pfet on a, so b turns where the two input currents cross, and nothing is ratioed against a pfet driven from the full supply. The input pair, its followers and the footer keep their sizes, so the ring sees the same gate area. The follower on a now lifts the diode as inn rises, which lets the mirror go before the input nfet on inn pulls b down. The mirror pfets are w = 2 at l = 0.3. At l = 0.15, with the former dummy NAND still on a, the duty cycle in the qbuf bench rose to 53.4 % at typical. The dummy NAND on a and the load on its output came out, since a no longer swings like b. A NAND on a's diode voltage, which sits between the rails, would also draw current through both of its halves.

The swing margins below come from the oscillator bench (schematic) on the mirror qbuf. Before it, a run of the bench's swing part alone (the two extreme settings at -40 and 125 C and the threshold deck, schematic) on the DCVSL gave clk0 silent at 125 C at the fast corner on a ring swing of 1.429 V, a threshold of 1.620 V against 1.947 V at -40 C there (20.2 %), and -4.1 % at the slow corner, where the threshold at 125 C was 1.800 V against 1.726 V.

| run | corner | smallest ring swing (V) | qbuf threshold there (V) | swing_margin_pct |
|---|---|---|---|---|
| DCVSL, swing part only | fast | 1.429 at 125 C | clk0 silent | -100 |
| DCVSL, swing part only | slow | 1.726 at 125 C | 1.800 | -4.1 |
| mirror, oscillator bench | typical | 1.585 at 125 C | 0.861 | 84.1 |
| mirror, oscillator bench | fast | 1.426 at 125 C (1.950 at -40 C) | 0.861 (0.775 at -40 C) | 65.6 |
| mirror, oscillator bench | slow | 2.249 at -40 C (1.729 at 125 C) | 1.181 (0.861 at 125 C) | 90.4 |

On the mirror qbuf every segment and trim run of the three oscillator runs had a running clk0, and the two lowest-current settings ran at the ff, 125 C and ss, -40 C crossings. The drift row gave 1.49 % at typical (N = 16, band 6), 2.74 % at fast (N = 16, band 10) and 2.00 % at slow (N = 8, band 2), with 1.94 % in the lock band at slow. K_vco spread stayed as it was, 75.23 % at typical against 75.09 % before.

The qbuf bench (schematic) gave these figures before and after.

| corner | delay, DCVSL (ps) | delay, mirror (ps) | duty, DCVSL (%) | duty, mirror (%) |
|---|---|---|---|---|
| typical | 394.2 | 364.7 | 50.35 to 50.39 | 50.33 to 50.39 |
| slow | 449.7 | 412.5 | 49.71 to 49.78 | 50.05 to 50.11 |
| fast | 351.8 | 325.1 | 50.34 to 50.35 | 50.30 to 50.34 |

Over the 30 mismatch samples of the quadrature bench at the typical corner (schematic), the mirror qbuf gave 3.73 to 15.65 ps, four over 12 ps (samples 5, 7, 19 and 20 at 12.16, 15.65, 13.16 and 13.78 ps), against 3.70 to 16.47 ps and five over 12 ps with the DCVSL on the same ring in an earlier sign-off run. With nominal devices it gave 0.242 ps and a duty cycle of 50.05 to 50.12 %, and 49.03 to 51.06 % over the samples. A first version that kept the dummy NAND on a, with the mirror's junctions sized for w = 1, gave 1.48 to 13.13 ps over the same samples, two over 12 ps. But its threshold at ff, 125 C was 0.861 V against 0.775 V (one qbuf at 406 MHz, by hand), and it was not run on the oscillator bench, so it is not in.

## Status
The swing margin is met at all three corners. Quadrature over the samples is still open.
