# cp: bias kick when the pump is enabled

## What failed
In the pump bench's enable step (one pump steered up, one down, vctrl held at 0.9 V), the current took 6.6 ns at the typical corner to reach 90 % of I_cp after pump_en rose, 6.8 ns at the slow and fast corners and 7.6 ns at ss, -40 C and 1.71 V. At the typical corner the up current stayed near zero for about 3 ns, rose to 101 uA at 10 ns after the edge and was still 1 % high at 20 ns. Averaged from 15 to 20 ns after the edge it was 2.6 to 6.5 % above I_cp over the three corners. The same happened before the enable switches became transmission gates.

## Cause
While the pump is off, the output cascode gates (vcasp_sw, vcasn_sw) sit at the rails. When pump_en rises they share their charge with vcasp and vcasn, which are held only by weak diodes at a quarter of I_cp. At the typical corner vcasp jumped from 0.48 to 0.82 V and vcasn fell from 0.90 to 0.54 V, and both took about 20 ns to settle back.

## In the loop bench
The loop bench's pumped run meets the kick in its first pumped cycle, which starts about 10 ns after ctrl raises pump_en, while its model has a pump that was never off. At ss, -40 C and 1.71 V (loop bench on 413d558) the transistor run corrected its 97.79 ps start to 30.74 ps in that cycle, where the model reached 62.68 ps, and the gap of up to 40.49 ps over the ten cycles gave a model error of 41.41 % (row model_agreement, at most 20 %). The pump's share over the ten cycles still matched the model's (67.49 against 70.52 ps). By hand with the same bias, pump and detector at that crossing and vctrl at 0.9738 V, fb 98 ps late and pump_en raised 9.6 ns before the reference edge, the cycle carried 19.99 fC, against 7.10 fC with the pump on from the start, and the next cycle 7.17 fC against 7.19 fC. At the edge vcasp_sw stood at 0.402 V (settled 0.336 V) and vcasn at 1.040 V (settled 0.908 V). The same hand run gave 15.30 against 7.39 fC at the fast corner (vctrl 0.9607 V), where the loop bench's model error has read 23.6 to 23.7 % since 31272ed, and 9.37 against 6.05 fC at ff, 125 C, 1.89 V (vctrl 0.8784 V), where it read 4.43 %.

## Fix
A MOS capacitor now holds each cascode bias node: a pfet of 500 um2 from vcasp to vdd and an nfet of 160 um2 from vcasn to vss, ten times the gate area of the up and down output cascodes. Both are inverted, since vcasp sat 1.27 to 1.37 V below vdd and vcasn 0.85 to 0.91 V above vss in the hand deck below at typical, fast and the cold crossing. They change neither the pump's DC current nor its current with pump_en low, because they carry no DC current.

The pump bench's enable step before (on 5f191a1, through `signoff sim`) and after (the same decks with the new pump, by hand):

| Corner | 90 % of I_cp, before | after | up, down from 15 to 20 ns, before | after |
|---|---|---|---|---|
| typical | 6.59 ns | 1.42 ns | +4.4 %, +5.9 % | +0.3 %, +0.5 % |
| slow | 6.76 ns | 1.72 ns | +5.2 %, +6.5 % | +0.4 %, +0.5 % |
| fast | 6.83 ns | 1.23 ns | +2.6 %, +4.0 % | +0.2 %, +0.5 % |
| ss, -40 C, 1.71 V | 7.64 ns | 4.88 ns | +4.3 %, +7.0 % | +0.1 %, -1.9 % |

At ss, -40 C and 1.71 V the down current still comes up slowly, because vcasn's diode is weakest there. In the hand deck below vcasn dips 32 mV at that crossing. The DC currents, the mismatch, the leakage with pump_en low and the locked charge read the same as before to the printed digits.

A hand deck of bias, pump and detector like the one above, with pump_en raised 9.6 ns before the reference edge and fb 98 ps late, now gives the following charge in the first pumped cycle, against a twin whose pump was on from the start (vctrl held at 0.9 V at typical):

| Corner | vctrl | first cycle, before | after | pump on from the start |
|---|---|---|---|---|
| typical | 0.9 V | 11.52 fC | 6.80 fC | 6.65 fC |
| fast | 0.9607 V | 16.37 fC | 7.48 fC | 7.38 fC |
| ss, -40 C, 1.71 V | 0.9738 V | 20.66 fC | 7.32 fC | 7.05 fC |

This deck drives ref and fb through kit buffers rather than the reference buffer, so its figures before the fix differ a little from the hand run above. At the edge vcasp still stands about 36 mV above its settled level and vcasn 14 to 18 mV below, so a residue of 1.3 to 3.7 % stays in the first cycle. Half the capacitance (200 and 80 um2) left 4.0 % at fast and 8.2 % at the cold crossing.

The next cycle carries within 0.6 % of the twin's charge at all three corners. The capacitors also slow vcasp and vcasn when the bias starts from standby, and the start-up bench has not been run with them.

The loop bench then ran with `signoff sim`, one corner at a time, on 30fc11f with the bench's wait before the release at eight reference cycles rather than six. That wait alone moves the start drift and the first error a little. The old figures are the runs on 413d558 above.

| Figure | typical | slow | fast | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| model error (%) | 13.40 / 4.92 | 9.44 / 8.25 | 23.67 / 4.53 | 41.41 / 9.19 |
| pump correction | 0.988 / 0.988 | 1.010 / 1.01 | 1.005 / 0.99 | 0.957 / 0.943 |
| static phase error (ps) | 11.293 / 11.292 | 7.660 / 7.621 | 7.585 / 7.609 | 3.894 / 3.689 |
| lock wander (ps) | 0.600 / 0.405 | 0.379 / 0.296 | 0.147 / 0.162 | 1.537 / 1.341 |
| spur (dBc) | -49.60 / -51.67 | -51.28 / -51.28 | -49.16 / -52.24 | -46.65 / -58.70 |
| power (mW) | 8.232 / 8.225 | 6.595 / 6.591 | 10.088 / 10.082 | 7.736 / 7.729 |
| start drift (ps) | 0.140 / 0.198 | 3.906 / 0.448 | 0.108 / 0.326 | 0.698 / 0.503 |
| CPU (min) | 20.2 | 19.4 | 21.5 | 21.4 |

In these runs row model_agreement is met at all three corners and at the cold crossing, with fast down from 23.67 to 4.53 % and the cold crossing from 41.41 to 9.19 %. At the cold crossing start_drift still misses (0.503 ps against 0.5), as it did before (0.698 ps), which earlier runs put down to the scatter of the twin's periods before the release. That cause was not checked again here. The pump's current in the loop bench (pump_ua) reads 42.28 / 34.89 / 50.72 / 47.56 uA.
