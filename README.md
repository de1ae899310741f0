# tyrstrobe

tyrstrobe is clock IP for the DRAM PHY of an SoC. It is an integer-N charge-pump PLL on SKY130 at 1.8 V that
multiplies a 50 MHz reference by N = 8 to 16 (even) and delivers four quadrature phases at 400 to 800 MHz, so that
the PHY can launch its clock and place the strobe a quarter cycle later. Drift is taken out by band tracking: a
clocked window comparator watches the control voltage, and every 32 reference cycles an up/down counter steps a
6-bit trim DAC in the ring's tail bias through a 10 us RC filter, so the control voltage returns to the middle of
its window without a phase hit.

```
ref_in -> refbuf -> pfd -> cp -> lpf --vctrl--> ring (band[3:0], iring, itrim) -> qbuf x4 -> clk0/90/180/270
                     ^                 |                      |
                     |              wincmp (hi, lo)           v
                     +---- divn <---- div2 <------------------+  (fb)
   bias (temperature-flat ring current, N scaling, trim DAC, RC filter, vhi/vmid/vlo, presets) feeds cp, ring, wincmp, lpf
   ctrl (SystemVerilog): sequencer, band search, tracker, lock and loss of lock, registers
```

## Results

All figures are on the schematic (junction areas and estimated wire loads). The table names the run that made
each figure. "Sign-off run" is a clean-clone run of .ci/run on commit 8021189 (oscillator, trim, quadrature, model
and loop benches, both faults caught), which ended SIGNOFF OPEN in 81 minutes on eight cores. "By hand"
means one bench run at that corner with `signoff sim`, outside the sign-off run, on the same design.
signoff/pending lists every open row with its reason.

The design has changed since that run in one place: the pump mirrors the ring's own N-scaled reference
instead of the beta multiplier. The rows that this moves are given below from runs by hand and from a
clean-clone run of .ci/run on b456c9a, whose ring also had filters on its tail gates that are out again
(they brought the jitter estimate to 6.16 / 4.81 / 4.97 ps at typical / slow / fast, but broke the loop bench's
transistor cycles at typical and fast). The oscillator bench also prints the swing margin and the K_vco
spread, and the model bench the hold range, as rows of the project's own.

| Row | Limit | Figure (typical / slow / fast) | Run |
|---|---|---|---|
| Loop bandwidth over N = 8 to 16 | 1.25 to 5 MHz | 1.453 to 4.311 / 2.333 to 4.201 / 2.688 to 3.386 MHz | model bench by hand, pump change alone |
| Jitter peaking | at most 1 dB | 0.711 / 0.395 / 0.540 dB | model bench by hand, pump change alone |
| Cold start, slowest N | at most 15 us | 12.31 / 13.97 / 10.27 us | model bench by hand, pump change alone |
| Phase excursion while tracking | at most 25 ps | 4.48 / 7.03 / 10.36 ps | model bench by hand, pump change alone |
| Hold range each way, worst over N (own row) | at least 4 % | 4.151 / 4.670 / 5.359 % | model bench by hand, pump change alone |
| Integrated jitter at 800 MHz (estimate) | at most 10 ps | 13.65 / 10.96 / 10.52 ps (not met) | model bench by hand, pump change alone |
| Hold range with the tail filters | at least 4 % | 4.338 / 4.773 / 5.533 % | model bench, clean-clone run of .ci/run on b456c9a |
| K_vco spread, band 8, 0.6 to 1.2 V (own row) | at most 25 % | 75.09 % at typical (not met) | vco bench by hand, pump change alone |
| Lock wander, static phase error, spur, power, model agreement (slow), with the tail filters | | 0.308 ps, 17.10 ps, -49.49 dBc, 7.02 mW, 18.32 % | loop bench in a clean-clone run of .ci/run on b456c9a |

The table below is from the sign-off run of 8021189.

| Row | Limit | Figure (typical / slow / fast) | Run |
|---|---|---|---|
| Lowest frequency (N = 8, band 15, vctrl 0.5 V) | at most 400 MHz | 247.6 / 220.5 / 285.9 MHz | vco bench, sign-off run |
| Highest frequency (N = 16, band 0, vctrl 1.3 V) | at least 800 MHz | 1091.8 / 979.1 / 1251.7 MHz | vco bench, sign-off run |
| Band overlap, share of the narrower band | at least 20 % | 60.1 / 51.2 / 61.4 % | vco bench, sign-off run |
| Trim step | at most 0.1 % | 0.074 / 0.062 / 0.079 % | vco bench, sign-off run |
| Trim step, 30 mismatch samples (typical) | at most 0.1 % | every sample met, 0.0767 to 0.0924 %; with trim DAC legs 1 and 2 swapped (fault) the row fails | trim bench, sign-off run |
| Trim filter time constant | at least 2 us | 12.1 / 15.8 / 9.2 us | vco bench, sign-off run |
| Drift at fixed band, trim and vctrl, -40 to 125 C (own row) | at most 3 % | 1.57 / 1.83 / 2.46 % | vco bench, sign-off run |
| K_vco at N = 8 / N = 16 (band 8) | 150 MHz/V, plan | 142 / 138, 118 / 109, 179 / 181 MHz/V | vco bench, sign-off run |
| Loop bandwidth over N = 8 to 16 | 1.25 to 5 MHz | 1.41 to 4.06 / 3.74 to 6.31 / 2.03 to 2.59 MHz (not met at slow) | model bench, sign-off run |
| Jitter peaking | at most 1 dB | 0.73 / 0.28 / 0.68 dB | model bench, sign-off run |
| Cold start, slowest N | at most 15 us | 12.3 / 13.6 / 10.5 us | model bench, sign-off run, ctrl in d_cosim |
| Phase excursion while tracking (codes followed) | at most 25 ps | 4.77 (6) / 5.72 (6) / 13.24 (5) ps | model bench, sign-off run, ctrl in d_cosim |
| Integrated jitter at 800 MHz (estimate) | at most 10 ps | 14.32 / 9.68 / 12.75 ps (not met at typical and fast; bias path 14.20 / 9.55 / 12.66 ps, ring 1.70 / 1.41 / 1.41 ps) | model bench, sign-off run, noise budget |
| Lock wander, last 10 cycles | at most 10 ps | 0.19 / 0.24 / 0.08 ps | settling run of the loop bench (ring and dividers behavioural, every other block on transistors), sign-off run |
| Static phase error, last 10 cycles | at most 40 ps | 12.9 / 16.9 / 6.7 ps | settling run of the loop bench, sign-off run |
| Reference spur | at most -32 dBc | -56.8 / -52.2 / -48.5 dBc | transistor run of the loop bench (10 cycles on transistors), sign-off run |
| Power at 800 MHz | at most 20 mW (typical) | 8.41 / 7.12 / 9.97 mW | transistor run of the loop bench, sign-off run |
| Transistor run: first error, correction towards zero over 10 cycles | a correction of the right sign | 88.7, 95.2 / 66.2, 42.1 / 126.2, 109.2 ps | transistor run of the loop bench, sign-off run |
| Model agreement with the transistor run | at most 20 % | 29.5 / 9.0 / 24.1 % (not met at typical and fast) | loop bench, sign-off run |
| Detector and pump over the step's span: gain, phase of zero charge | | 1.44, -20.3 ps / 1.73, -20.7 ps / 1.21, -17.6 ps | loop bench's detector run, sign-off run |
| Quadrature, nominal devices | at most 12 ps | 0.145 / 0.195 / 0.216 ps | quad bench, sign-off run |
| Duty cycle, nominal devices | 48 to 52 %, stretch | 50.07 to 50.09 / 49.33 to 49.36 / 50.31 to 50.34 % | quad bench, sign-off run |
| Quadrature, 30 mismatch samples (typical) | at most 12 ps | 3.70 to 16.47 ps, five over 12 ps (not met) | quad bench, sign-off run |
| Control logic bench and reset test | 0 failures, 0 unknowns | 0 failures, 0 unknown outputs | logic bench (Icarus), sign-off run |
| Start from rest (supply ramp, standby release, own row) | at most 1000 ns | 977.7 ns (eight runs) / 961.2 to 1037.2 ns (four of eight runs) / 756.1 and 975.4 ns (two of eight runs); not met at slow | start-up bench by hand |
| CPU of the loop bench (both runs, their pre-runs and the detector run) | | 55.9 / 52.8 / 65.2 CPU minutes | sign-off run |
| CPU of the model bench | | 32.0 / 31.5 / 43.1 CPU minutes | sign-off run |

The loop figures come from the two runs that the specification allows where the whole transistor loop would take
over 30 minutes a corner (doc/design.rst, Testbenches): the whole transistor loop for 1 us costs over an hour of
CPU a corner here. The estimates of jitter and phase noise come from simulated sensitivities and device noise
(.noise at frozen points of the ring's cycle, charge kicks for the impulse sensitivity), because ngspice has no
periodic noise analysis. The start-up bench costs about 107 CPU minutes a corner, so it is left out of the sign-off
run (signoff/pending). The tuning curves, the lock transient and the phase noise by source in doc/img/
(tuning_typical.png, lock_typical.png, noise_typical.png) are from the sign-off run, typical corner.

## Use

Two commands do all the set-up on a fresh machine (Python packages go into build/venv):

| command | what it does |
|---|---|
| `make signoff` | builds everything from source (OpenVAF oscillator model, Verilator library of the logic for d_cosim), then runs `signoff run signoff/tyrstrobe.toml` |
| `make test` | builds, runs the tracker testbench in Icarus, the control logic's d_cosim smoke deck and the pytest tests of the benches' measurement code |

`.ci/run` runs both and prints the open items in signoff/pending. `make crossings` runs the oscillator,
start-up and loop benches at ss, -40 C, 1.71 V and ff, 125 C, 1.89 V, outside CI. `signoff sim signoff/startup.toml
startup --corner typical` runs the start-up bench, which the sign-off run leaves out for its cost. `signoff sim signoff/tyrstrobe.toml loop_whole
--corner typical` runs the whole transistor loop for 1 us from the loop bench's start (about an hour of CPU), outside CI.

The project needs `signoff`, the sign-off tool installed on this machine. Only its last line counts: SIGNOFF PASS is
signed off, while SIGNOFF OPEN means that every failing row is listed in signoff/pending with its reason. It also
needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys and the sky130A PDK under
$PDK_ROOT.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the analog top tyrstrobe_analog.spice |
| benches/ | block testbenches (plain ngspice decks) |
| rtl/ | SystemVerilog logic |
| model/ | behavioural model, the command benches (vco, trim, startup, quad, model, loop, logic), the noise budget, measurement code |
| signoff/ | sign-off configuration, the specification's limits and the list of open items |
| doc/ | design notes, design review table and failure notes |
| tests/ | pytest tests, the logic benches, planted faults and test inputs |
