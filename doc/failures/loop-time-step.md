# Loop bench: a 50 ps time step slows the transistor ring

## What failed
To cut the loop bench's CPU, the whole-loop pre-run of the slow corner (the deck of the whole-loop bench on
c69eff7, 222 ns) was rerun by hand with a 50 ps bound on the time step in place of 25 ps. It took 158 s of
CPU. Its clk0 periods read 1253.6 to 1256.9 ps where the 25 ps run read 1251.1 to 1251.9 ps, and its first
fb edge fell 6.8 ns later, so the ring ran about 0.3 % slow and the divider started from another state.

## Cause
Not traced further. At the ring's 1.25 ns period a 50 ps bound leaves about 25 steps a cycle (the run took
5481 points against 9061), and the integration error then shows in the ring's period.

## Fix
The transistor runs keep the 25 ps bound. The bench's cost was cut instead by dropping the second pre-run and
the repeated run (the twin places the pumped run), and by a detector run of 12 cycles in place of 18.
