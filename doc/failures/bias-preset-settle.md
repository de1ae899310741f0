# bias: preset cannot move the loop filter within 0.2 us

## What failed
With preset changed from 10 (vmid) to 11 (vhi), the node vctrl is within 5 mV of vhi after 2 to 3 ns, but the filter node vc1 takes 4.0 us at typical, 5.3 us at slow and 3.0 us at fast to come within 5 mV. The cold-start plan gives the preset 0.2 us.

## Cause
The switch reaches C1 only through the filter resistor. The time constant can never be less than R C1 = 25 kohm x 45 pF = 1.13 us, and a step of 0.1 V needs three time constants to come within 5 mV. The ladder (4.4 kohm at the taps) and the switch add about 20 % more. Once the switch opens, vctrl relaxes to the voltage of C1 within R C2 = 10 ns, so a preset that has not settled C1 is lost.

## Status
Open. No switch size in the bias can fix it. The options are a preset time of at least 4 to 5 us in the cold-start budget, a preset that reaches vc1 directly (a port on the loop filter), or a switch across the filter resistor while the preset is closed.
