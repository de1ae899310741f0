# Bias: restart from standby at N = 8 slower with the pump on the ring's reference

## What failed

With the pump's output mirror on vbnn and its legs on the beta multiplier removed, the bias testbench at the typical corner gave a restart from standby at N = 8 of 2.14 us, against 1.19 us before. Every output is slower, not the pump alone: the pump, ring and trim currents came within 1 % at 2.07, 2.09 and 2.14 us, where they took 0.59, 1.13 and 1.20 us before. The power-up at N = 16 (0.98 us) and the restart at N = 16 (0.89 us) hardly moved.

## Cause

Not traced. It is not the pump's gate load on vbnn, because the same mirror on the filtered vbnr gave 2.13 us. The other change is that vbp lost the gates of the pump's 22 leg units, about 1.5 pF, which may change how the beta multiplier and the cold booster restart.

## Fix

None yet. The pump itself is not needed until the search ends, more than 5 us after the bias wait, but the ring's current steers the search from 1.2 us on.

## Status

Closed by the bias repair of doc/failures/bias-startup-settle.md. The bias testbench's restart from standby at
N = 8 reads 0.67 / 0.86 / 0.52 us at typical / slow / fast, 0.83 us at ss, -40 C, 1.71 V and 0.97 us at ff,
125 C, 1.89 V (by hand). Its criterion includes the pump and trim currents, and the trim current is the last at
slow. The cause of the 2.14 us was not traced further.
