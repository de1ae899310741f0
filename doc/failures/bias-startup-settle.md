# Bias: start-up settling

## What failed
The start-up bench missed its 1000 ns at the slow corner (1085.0 ns, and 972.1 / 1013.0 ns at typical and fast in
the sign-off run on d772013). Runs of the bias alone, with the ring's current pins loaded as in the ring and judged
against the tail current 3 us later, showed worse: 1109.9 / 1316.0 / 1518.5 ns at typical / slow / fast, 2366.5 ns
at ss, -40 C, 1.71 V and 912.1 ns at ff, 125 C, 1.89 V (by hand on d7d9ac1, the start-up bench's bias runs).

## Cause
Four slow parts followed each other. Times are from the supply reaching 90 % or standby falling.

1. The references. The beta multiplier charged about 6 pF of gate on vbn (estimated from the gate areas), and its injector (w = 0.42, l = 2) took
   720 ns to bring it up at ss and -40 C. The falling reference's injector, an nfet follower from vdd, cannot
   lift cb above about 0.8 V at ss and -40 C, where cb works at 1.33 V, so the reference finished on its own.
2. vcq, which standby holds at vdd, slewed down with 4.7 uA into 2.7 pF of leg gates (about 500 ns).
3. The booster gate vbxc carries almost no current at 27 C, so its 4 pF settled for 2 us, and the ring current
   crept by 4 % between 1 and 3 us after a standby release at typical. At -40 C it slewed from vdd instead.
4. The ring sink's gate. At ss and -40 C vbnn works at 0.8 V, where the w = 1 bypass pair across the 2.1 Mohm
   filter resistor barely conducts, so the 8.5 pF filter cap lagged by about 1 us.

The start-up bench itself missed part 3, because its runs end eight fb periods after the start
(doc/failures/startup-bench-creep.md).

## Fix
- Beta multiplier: xmn1, xmn2 and the sense device at w = l = 2 (the same W/L, a quarter of the gate), and an
  injector of w = 1, l = 0.5.
- vcq: its diode and legs at w = 1, l = 2. Booster: diode and legs at w = 0.5, l = 1. Each leg keeps its
  diode's size, so the mix of the three currents keeps its ratios.
- Falling reference: a native follower (nfet_03v3_nvt, w = 4) behind a pfet block, with cs clamped at a copy
  of xcm2 over xcm1 (doc/failures/bias-reference-overshoot-hot.md), and a sense device of 16 units
  (doc/failures/bias-reference-injector-left-on.md).
- Bypass pairs of w = 8 across the ring sink's filter and w = 4 across the trim filter, each with half-size
  dummies. When trim_load falls, vbnr moves by -0.9 to -19 uV and vtf by -7 to -21 uV over the three corners and
  both crossings (-23 to +63 uV and -39 to -78 uV before), by hand on bias decks.

The settled currents moved by -1.0 to -1.7 % at 27 C. The oscillator bench met every row it met before at
typical, slow and fast (drift 1.51 to 2.09 %, against 1.60 to 2.22 %).

## Results
The bias runs of the start-up bench read 586.6 / 722.4 / 486.5 ns at typical / slow / fast, 975.5 ns at
ss, -40 C, 1.71 V (supply ramp, N = 8) and 950.2 ns at ff, 125 C, 1.89 V (standby, N = 16). The ring runs
read 560.9 / 701.1 / 479.2 ns, 959.8 ns at the cold crossing and 892.7 ns at the hot one, all by hand with
`signoff sim`. doc/design.rst lists every run.

## Attempts not kept
- A follower on ns held at a level from beta multiplier copies: at ff, 1.89 V, 125 C and N = 8 copies of 1.8
  times the kept size held ns high for good and iring settled 4 % high, because the beta multiplier's current is
  high there against the ring's.
- Twice the legs with twice the vbnn diode halved vbnn's time constant but slowed vcq by as much.
- An unclamped native follower of w = 1, l = 0.5 with two fingers, and a pfet injector: the reference overshot
  and fell back to zero at ff and 125 C (1.2 to 1.8 us). A weaker follower (w = 0.42 or 1, l = 0.9) or a series
  resistor of 20 to 50 kohm cured that but took the cold crossing to 1.0 to 1.9 us.
- A candidate before these (wide bypass, booster at w = 1, eight short cb injector units and the ns hold level)
  read 747.1 / 859.2 / 623.3 ns on the start-up bench, but the oscillator bench stopped at fast in its K_vco
  points, with its cause not traced.

## Status
Fixed for the sign-off corners. The hot crossing from standby reads 888.8 and 950.2 ns on the bias runs, which
is inside the sequencer's wait but with the least margin: the reference still overshoots there at about 50 ns.
