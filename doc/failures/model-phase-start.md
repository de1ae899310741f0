# Model: oscillator phase node without an operating point

## What failed

The OpenVAF oscillator integrates its phase on an internal node (`I(phase) <+ cphase * ddt(V(phase)) - cphase * freq`). The operating point was singular and left the phase near 6.65e8 V, and the transient then barely advanced it. `.ic` cannot name the internal node (`nring#phase` is reported as a non-existent node), and a branch under `analysis("static")` had no effect.

## Fix

The model adds a 1 kS conductance from the phase node to the parameter `phase0` while `$abstime` is zero, which is only during the operating point. The transient starts from a consistent operating point at `phase0`, without uic, and the oscillator runs at 800.0 MHz from f0 = 800 MHz.

## Also seen

wrdata writes eight digits by default, so two time points 0.01 ps apart near 1.4 us printed the same time and the waveform reader rejected the file. The deck sets `numdgt=15` before wrdata.
