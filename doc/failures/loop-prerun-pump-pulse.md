# Loop bench: the pre-run's phase error already carried the pump's correction

## What failed
The first settling run at the typical corner (ring and dividers behavioural) started its first pumped cycle at
-400.8 ps, and the one at the slow corner at -776.8 ps, where the bench had placed 100 ps. Its single pre-run
had read the error at the first pumped reference edge as 8.843 ns.

## Cause
The first pre-run starts from an arbitrary phase. At the typical corner an fb edge came 1.96 ns before ctrl
opened the pump, so the detector's down output was already high when the pump opened and stayed high for 9.7
ns, until the next reference edge. That pulse pulled vctrl down by about 0.5 V and slowed the ring, so the fb
edge that the bench paired with the reference edge came 501 ps later (181.009 ns) than the ring's free-running
edge (180.508 ns). The run, placed from that edge, missed by the same 501 ps. The transistor run's two pre-runs
share the fault in their first point, which bends the line through them; at the fast corner an earlier sign-off
run started 137.6 ps off for that reason or another not traced.

## Fix
A pre-run's error is now taken from the last two fb edges before the pump's release, carried on at their spacing
to the first pumped reference edge: the edge that the run would see with the pump still off. In the typical
pre-run that gives 8.342 ns for the behavioural ring and 9.471 ns (against 9.963 ns read before) on transistors.
