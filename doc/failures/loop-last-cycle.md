# Loop bench: the ten transistor cycles held nine corrections

## What failed
Reading the typical corner's twin and pumped runs by hand (loop bench on 9f89632), the pumped run gave ten
phase errors where the model gave eleven, and the comparison stopped on the unequal lengths.

## Cause
The bench kept only the reference edges that lie more than half a cycle before the run's last fb edge. A run
that stops 0.75 cycles after its tenth edge with fb about 100 ps late has no fb edge after the tenth, so that
edge was dropped. The earlier bench had the same cut, so its "correction over 10 cycles" spanned nine.

## Fix
The bench keeps every reference edge whose half cycle either side lies within the run, which takes the tenth
edge and gives eleven errors. A test covers a late and an early start and a run cut short.
