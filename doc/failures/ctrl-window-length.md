# ctrl: search windows ran for 64 cycles

## What failed
The first run of the logic bench chose band 14 for a target at band 8.4 and never locked. The fb count
at band 8 was 65 where 49 was due, and every search step took 76 reference cycles instead of about 60.

## Cause
The fb counter compared its window timer with the length input on every cycle, and the sequencer
drives that input from its state (48 in the settle state, 64 otherwise). Once the count started the
sequencer had moved on to its count state, so every search window closed after 64 cycles and each
count read a third high.

## Fix
The fb counter latches the window's last cycle when it starts, so the length only matters at the
start. The logic bench then met every check, with a search of 302 cycles from the end of the bias
wait to the preset.
