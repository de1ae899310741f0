# Model bench: phase step ahead of the transfer function

## What failed

The behavioural deck's phase-error response to a 100 ps step at N = 16 fell faster than the inverse transform of the closed loop's 1/(1+G) from the same fitted parameters. The first cycles read 76 and 55 ps against 85 and 63 ps, and the largest difference was 8.8 % of the step (11.5 % while the run still started 1 mV below the lock voltage).

## Cause

The detector delivers each cycle's charge in a pulse at the start of the cycle. The continuous model spreads the same charge over the whole cycle, so the deck leads it by half a reference period. The 1 mV start added a small frequency error of its own.

## Fix

The comparison starts the deck at the lock voltage and compares the error at each reference edge after the first with the continuous response half a cycle later. The difference falls to 1.7 % at N = 8 and 2.4 % at N = 16 on a trial parameter set, and to 2.3 to 4.5 % over N = 8 to 16 with the parameters fitted at the typical corner on the schematic. The bench prints the largest as model_tf_error_pct.
