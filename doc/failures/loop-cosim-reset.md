# Loop bench: the logic came up at trim code 0

## What failed
The first whole-loop run at the typical corner started 245 ps off instead of 100 ps, and its fb period was
20.14 ns where the pre-run had 20.03 ns. The loop then spent the whole microsecond pulling in a frequency
error and ended with 17 ps of wander and 45 ps of static error.

## Cause
d_cosim acts only on events. Its outputs are low at the operating point, and the tracker's counter starts
at Verilator's initial value of 0. The tracker was reset by the synchronised release, which never fell
because it started low, so no reset edge ever reached it. The first event (a comparator output settling at
1 ns) raised trim_load with the code still at 0, and the bypassed trim filter moved the ring 0.5 % slow.

## Fix
The tracker now takes rst_n itself (its release needs no synchroniser, because its enable is the
synchronised pump_en), and the bench asserts reset with an edge at 10 ps. The trim filter is also preset to
the mid code's level, measured at the oscillator bench's operating point. A 60 ns check at the typical
corner then gave fb edges within 8 ps of the pre-run's.
