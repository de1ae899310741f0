# Trim bench: samples stopped at the crossings of the ranges

## What failed
The trim bench ran by hand with `signoff sim` at the crossings of the ranges on f199d5f, with 30 mismatch samples at each.
- At ss, -40 C, 1.71 V, 14 samples stopped with "the ring gave 2 rising edges at N = 8, trim 0, 3 needed". The other 16 read a largest trim step of 0.0723 to 0.0992 %.
- At ff, 125 C, 1.89 V, every sample stopped with "the gain runs' DAC currents sit 3.73e-02 steps from the sweep's: the decks drew different mismatch".

## Cause
- Cold crossing: the gain runs at N = 8 last 7.6 ns and count two periods after the first rising edge. The ring at band 8 and vmid ran there at about 3.2 ns a period (sample 1, p0 - n0 swinging +-1.15 V). So only two rising edges fell inside the run. The ring itself oscillated.
- Hot crossing: the bench checks that its dc sweep deck and its transient gain deck drew the same mismatch. It does so by comparing the DAC current at each gain run's start with the sweep's, against 0.01 steps. That bound was set at the typical corner. What moves the two decks' currents apart at 125 C is not traced.

## Fix
None yet. The sign-off run judges trim_lsb_matched at the typical corner only, where all 30 samples run. A fix would size the N = 8 gain runs from the corner's slowest ring period, and trace the hot crossing's current gap before touching its check.

## Status
Open, listed under crossings in signoff/pending.
