# Loop bench: no edge at the cold crossing

## What failed
At ss, -40 C, 1.71 V the loop bench stops in its lock-point search with "the ring gave 0 edges in 12.0 ns at N = 16, band 3, vctrl 0.974 V". It failed so on db262a7 and again by hand on the sign-off run's code after 31272ed (4.6 CPU minutes to the failure). In the failing run the band scan, the bracket over vmid +- 0.2 V and the first refine run all ran, and the second refine run, started from the deck's .ic (p0 at 0.75 vdd, n0 at 0.35 vdd) in band 3 at 0.974 V, held clk0 at 0 V for its whole 20 ns.

## Cause
Not traced. A refine run at the same point made with the bench's own tuning code on c7fa8b0 ran at 799.2 MHz from its start in band 3, so the ring can run there, and the failure depends on how the run starts. Each refine run starts the ring from the same .ic, and a start that settles into a static state at -40 C and 1.71 V matches the latched ring that the start-up bench saw at this crossing (p0 - n0 held near 0.8 V). The waveform of p0 and n0 was not saved.

## Fix
None yet. The next step is to save p0 and n0 in the refine runs, see whether the ring latches from the .ic there, and then either start the tuning runs from a state that cannot latch or repair the ring's start with the start-up work. The loop bench at the cold crossing stays open in signoff/pending (crossings).
