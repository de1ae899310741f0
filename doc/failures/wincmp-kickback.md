# wincmp: kickback close to its limit

## What failed
With a plain resistor-loaded preamp ahead of each StrongARM latch, vctrl held by the loop filter
stepped by 0.87 mV at each rising clk edge, at the typical corner, against 1 mV.

## Cause
When the latch tail turns on, the latch inputs pull the preamp outputs down by some hundreds of mV,
and the preamp input pair couples that to vctrl through its gate-drain capacitance. vctrl has only the
0.4 pF of C2 to absorb it at that moment.

## Fix
A cascode with its gate at vdd now sits on each preamp drain, so the input pair's drains barely move,
and the latch input pair was halved to 1/0.15, which gave a step of 0.024 mV at typical. The latch now has
a pfet input pair of 2/0.15 (wincmp-cold-low-supply.md), and the step is 0.081 mV at typical and at most
0.17 mV over the corners and ranges, with vctrl behind the loop filter's R1 and C2.
