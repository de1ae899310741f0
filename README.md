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
each figure. "Sign-off run" is a clean-clone run of .ci/run on commit 45ebd25 (oscillator, loop, trim and
quadrature benches, both faults caught), which ended SIGNOFF OPEN in 95 minutes. "By hand" means one bench run at that corner with `signoff sim`, outside the sign-off run,
on the same design. signoff/pending lists every open row with its reason.

| Row | Limit | Figure (typical / slow / fast) | Run |
|---|---|---|---|
| Lowest frequency (N = 8, band 15, vctrl 0.5 V) | at most 400 MHz | 244.8 / 218.7 / 284.0 MHz | vco bench, sign-off run |
| Highest frequency (N = 16, band 0, vctrl 1.3 V) | at least 800 MHz | 1085.8 / 968.2 / 1250.3 MHz | vco bench, sign-off run |
| Band overlap, share of the narrower band | at least 20 % | 61.3 / 54.5 / 61.9 % | vco bench, sign-off run |
| Trim step | at most 0.1 % | 0.074 / 0.062 / 0.079 % | vco bench, sign-off run |
| Trim step, 30 mismatch samples (typical) | at most 0.1 % | every sample met, 0.0739 to 0.0926 % (worst at N = 8); with trim DAC legs 1 and 2 swapped (fault) the row fails | trim bench, sign-off run |
| Trim filter time constant | at least 2 us | 12.1 / 15.8 / 9.2 us | vco bench, sign-off run |
| Drift at fixed band, trim and vctrl, -40 to 125 C | at most 3 % | 1.01 / 3.16 / 3.54 % (not met at slow and fast) | vco bench, sign-off run |
| K_vco at N = 8 / N = 16 (band 8) | 150 MHz/V, plan | 142 / 139, 118 / 111, 178 / 182 MHz/V | vco bench, sign-off run |
| Lock wander, last 10 cycles | at most 10 ps | 0.15 / 0.24 / 0.08 ps | settling run of the loop bench (ring and dividers behavioural, every other block on transistors), sign-off run |
| Static phase error, last 10 cycles | at most 40 ps | 13.2 / 17.8 / 6.7 ps | settling run of the loop bench, sign-off run |
| Reference spur | at most -32 dBc | -54.6 / -52.4 / -47.7 dBc | transistor run of the loop bench (10 cycles on transistors), sign-off run |
| Power at 800 MHz | at most 20 mW (typical) | 8.35 / 7.06 / 9.90 mW | transistor run of the loop bench, sign-off run |
| Transistor run: first error, correction towards zero over 10 cycles | a correction of the right sign | 109.1, 112.8 / 70.1, 42.1 / 130.2, 115.7 ps | transistor run of the loop bench, sign-off run; 16 ring cycles in every fb cycle |
| Model agreement with the transistor run | at most 20 % | 20.8 / 11.3 / 19.8 % (not met at typical) | loop bench, sign-off run; the model's detector and pump are the line fitted to their measured charge over the step |
| Detector and pump over the step's span: gain, phase of zero charge | | 1.37, -22.4 ps / 1.73, -21.2 ps / 1.21, -17.6 ps | loop bench's detector run, sign-off run |
| Quadrature, nominal devices | at most 12 ps | 0.147 / 0.084 / 0.173 ps | quad bench, sign-off run |
| Duty cycle, nominal devices | 48 to 52 %, stretch | 50.07 to 50.09 / 49.33 to 49.35 / 50.31 to 50.33 % | quad bench, sign-off run |
| Quadrature, 30 mismatch samples (typical) | at most 12 ps | every sample measured, 0.99 to 21.87 ps, six over 12 ps (not met) | quad bench, sign-off run |
| Control logic bench and reset test | 0 failures, 0 unknowns | 0 failures, 0 unknown outputs | logic bench (Icarus), sign-off run |
| Bandwidth over N = 8 to 16 | 1.25 to 5 MHz | 1.84 to 4.23 / 3.38 to 5.96 MHz / not run (not met at slow) | model bench by hand |
| Jitter peaking | at most 1 dB | 0.59 / 0.30 dB / not run | model bench by hand |
| Cold start, slowest N | at most 15 us | 11.7 / 12.5 us / not run | model bench by hand, ctrl in d_cosim |
| Phase excursion while tracking | at most 25 ps | 3.2 / 1.8 ps / not run | model bench by hand |
| Integrated jitter at 800 MHz (estimate) | at most 10 ps | 15.0 / 10.2 ps / not run (not met; bias path 14.9 ps at typical) | model bench by hand, noise budget |
| Start from rest (supply ramp, standby release) | at most 1000 ns | over 1085 ns at every corner (no run started within its length) | start-up bench by hand |
| CPU of the loop bench, both runs, their pre-runs and the detector run | | 75.0 / 68.5 / 91.5 CPU minutes | sign-off run |
| CPU of the model bench | | 60.0 / 47.3 CPU minutes / not run | model bench by hand |

The loop figures come from the two runs that the specification allows where the whole transistor loop would take
over 30 minutes a corner (doc/design.rst, Testbenches): the whole transistor loop for 1 us costs over an hour of
CPU a corner here. The estimates of jitter and phase noise come from simulated sensitivities and device noise
(.noise at frozen points of the ring's cycle, charge kicks for the impulse sensitivity), because ngspice has no
periodic noise analysis. The model and start-up benches are built but are not in the sign-off run, for CI's time
(signoff/pending). The tuning curves and the lock transient in doc/img/ (tuning_typical.png, lock_typical.png) are from the sign-off run, typical corner.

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
