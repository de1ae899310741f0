# Loop bench: wrong-sign correction with the ring's tail filters

## What failed

With the ring's tail and V2I sink gates behind 19 Mohm onto 13 pF, bypassed while trim_load is high, the
loop bench's ten transistor cycles moved the phase error away from zero in the clean-clone run of .ci/run on
b456c9a: from 84.6 to 122.6 ps at the typical corner and from 50.9 to 109.5 ps at fast. At slow the run
passed (static phase error 17.1 ps, model error 18.3 %).

## Cause

Not traced. The likely cause is the bypass gates: when the pump starts, trim_load falls and each
transmission gate leaves its charge on a filtered gate that then holds it for hundreds of microseconds. A
few hundred microvolts there move the ring by about 0.02 %, which is 40 ps over ten reference cycles.

## Status

The filters are out of the design. A bypass that injects no charge (dummy half-size switches, or a
bypass that opens before the pump starts and a gate that settles again through a short resistor) is the next
step, with the loop bench at every corner before the filters return.
