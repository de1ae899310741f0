# Loop bench: the longest chain of the sign-off run

## What failed
In the clean-clone sign-off run of 45ebd25 the loop bench took 65 minutes and 5489 s of CPU at the fast corner
(4497 s at typical, 4110 s at slow). The sign-off run has to finish in 90 minutes on 8 cores with the other
benches, which leaves the loop bench about 45 CPU minutes a corner and a chain of about 30 minutes. Its chain
was the lock point (9.7 minutes), then the transistor run's first pre-run (18.4), second pre-run (12.4) and
run (24.4), one after the other.

## Cause
Every transistor deck starts from t = 0, and nearly every step sits at the 25 ps bound (median step 25 ps,
9279 points in the fast corner's first pre-run), at about 120 ms a point in that run. The first pre-run went on
to the 14th reference edge, although ctrl pumps from the 10th, which the register writes fix. The detector run
took 21 reference cycles at its 5 ps bound.

## Fix
Both first pre-runs now stop half a cycle after the first pumped edge, which the bench computes from the
register writes, and every loop run fails if ctrl pumps on another edge. The loop decks and the detector run use
KLU: 60 ns of the fast first pre-run took 216 s of CPU with KLU and 290 s with the default solver, side by side,
with fb and clk0 edges within 3.6 ps of each other. The detector run steps fb by 25 ps from 75 ps early to
225 ps late and by 50 ps further early, 16 offsets in place of 19. A run placed late has its whole span where
the steps are 25 ps, so its line is the one of the old grid. A first try with 50 ps steps on both sides beyond
75 ps moved the line from a gain of 1.439 to 1.521 and its zero from -20.3 to -18.7 ps at typical (span to
88.7 ps late), and from 1.210 to 1.263 and -17.8 to -15.9 ps at fast (126.2 ps), and was dropped. The lines of
the old grid come from detector runs over all 19 offsets at the same lock voltages; the charge at each offset
matched the first try's to 0.2 ps times the pump current.

On the new bias (9588589), with one simulation at a time per corner and the three corners side by side on a
loaded machine (13 detector offsets then), the bench took 3901, 3644 and 4720 s of CPU at typical, slow and
fast. From the decks' own times the chain with three simulations side by side would have been 43.8, 39.7 and
55.4 minutes, of which the transistor chain alone was 31.9, 28.5 and 40.8 minutes. Neither bound is met. The
three transistor decks still cover about 42 reference cycles from t = 0 at the 25 ps bound, and that bound,
which sets nearly every step, was left as it is because no run compared the figures at a larger one.
