# Loop bench: the trim filter was kicked at the start of the run

## What failed
In the sign-off run the whole loop at the typical corner ended with a static phase error of 44.9 ps, over the
40 ps limit, while the behavioural model from the same start left 2.7 ps. The phase error swung from +104 ps
to -65 ps and then crept back, and vctrl fell by about 3 mV/us to the end of the run.

## Cause
d_cosim's outputs are low at the operating point, so the trim DAC started from code 0 while the bench preset
the filter nodes to the mid code's level. In the first nanosecond the DAC node rose by 30 mV. The reset then
raised trim_load, so the filter, with its resistor bypassed, followed the DAC node and was still 0.5 mV high
when trim_load fell at the first pumped edge. The 10 us filter then pulled the ring faster for the rest of the
run. A constant vctrl ramp of 3 mV/us on 45 pF takes 135 nA from the pump, which is 47 ps of phase error at
57.6 uA and 20 ns.

## Fix
The bench also sets the DAC's code inputs to the mid code at the operating point (an .ic on the buffered trim
bits). They fall for about 100 ps before the tracker's reset drives them, while trim_load is still low, and a
200 ns check at the typical corner left the filter within 0.07 mV of its level. That remaining step comes
from the bypass switch's charge when trim_load falls.
