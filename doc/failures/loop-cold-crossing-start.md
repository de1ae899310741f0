# Loop bench: no edge at the cold crossing

## What failed
At ss, -40 C, 1.71 V the loop bench stopped in its lock-point search with "the ring gave 0 edges in 12.0 ns at N = 16, band 3, vctrl 0.974 V". It failed so on db262a7, on the sign-off run's code after 31272ed, and again on 02ddc70 (4.9 CPU minutes to the failure). In the failing run the band scan, the bracket over vmid +- 0.2 V and the first refine run (800.75 MHz at 0.979 V) all ran, and the second refine run, started from the deck's .ic (p0 at 0.75 vdd, n0 at 0.35 vdd) in band 3 at 0.974 V, held clk0 at 0 V for its whole 20 ns.

## Cause
The run never started from a solved operating point. With only p0 and n0 held by the .ic, the other three stages settle against stage 0's own drivers, and ngspice needed source stepping for the operating point in every tuning run at this crossing. At 0.974 V source stepping failed, and ngspice fell back to its transient op, a 10 us transient whose last point it takes as the operating point. That is too short for the bias's ring-sink filter (2.1 Mohm, 8.5 pF) and trim filter (10.5 us), so the run started with the bias far from its DC state. We saved the nodes of the same deck by hand (20 ps step, 200 ns):

| node | start at 0.979 V (source stepping solved) | start at 0.974 V (transient op) |
|---|---|---|
| ring sink gate behind the filter (xbias.vbnr) | 0.802 V | 0.587 V |
| its source, unfiltered (xbias.vbnn) | 0.802 V | 0.802 V |
| trim filter output (xbias.vtf) | 0.779 V | 0.556 V |
| ring diode gate (iring) | 0.436 V | 0.681 V |
| V2I output diode (xring.v2i) | 0.920 V | 1.134 V |
| ring tail (xring.vring) | 1.402 V, 1.24 V running | 0.910 V |
| p0, n0 at t = 0 | 1.282 V, 0.599 V (the .ic) | 0.001 V, 0.637 V (.ic lost) |

vbnr stood 0.215 V below vbnn with no DC path for the difference, so it was a transient state, not a second operating point. With the tail starved to 0.91 V the ring did not latch; its stages switched one after another over tens of ns, and clk0 rose first at 49 ns and only twice in 200 ns. The other readings were ruled out: every tuning run is its own ngspice run, the lock point lies inside band 3's bracket (782.1 to 811.3 MHz over 0.857 to 1.057 V), and the same deck with a solved start ran at 800.0 MHz.

## Fix
Tuning runs now hold all eight ring outputs at the .ic where a running ring has them just after stage 0 switched (p0 low, n0 high, the other stages high on p and low on n, high at 0.75 vdd), so only stage 1 is driven against its held outputs. True gmin stepping then solved every tuning run of the loop bench at the cold crossing. Every tuning run's log must also show one initial transient solution for each transient and no transient op, or the bench fails, so a start of this kind can no longer pass as a reading. The other decks built on the oscillator deck keep the p0 and n0 kick.

The loop bench then ran through at the cold crossing on 413d558 (20.4 CPU minutes). The refine runs read 800.55 MHz at 0.978 V and 800.05 MHz at 0.974 V, and the bracket read within 0.4 MHz of the failing run's (751.41, 782.09 and 811.64 MHz against 751.07, 782.22 and 811.26 MHz).

Two rows missed there, and neither comes from the tuning runs. model_agreement read 41.41 %, from the pump's enable kick in the first pumped cycle (failure note "cp: bias kick when the pump is enabled"), and start_drift read 0.698 ps a cycle, because the twin's last five fb periods before the release (19990.5, 19987.9, 19992.2, 19986.9 and 19987.5 ps) scatter by 2.5 ps about a flat line.

The detector run's pump-current operating points in the same bench also fell back once to the transient op at the cold crossing (the pump-off state, 0.073 uA against 47.7 uA pumped). The pump's mirror takes its gate from the unfiltered vbnn, so that reading is not biased by the filters, but it is not checked either.
