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

All figures are on the schematic (junction areas and estimated wire loads). "Sign-off run" is a clean-clone run
of .ci/run on commit 3bf4b24 (oscillator, trim, quadrature, model, loop, start-up and logic benches, five faults),
which ended SIGNOFF OPEN on eight cores; its benches printed 232.5 CPU minutes (vco 47.5, loop 66.1, model 34.0,
start-up 68.6, quad 7.2, trim 9.1, logic 0.0) and the five faults 44.9, 277.4 in all, in 45.0 minutes. Every row
figure equals that of the run on 6832f04, which printed 320.5 CPU minutes on a busier machine. "By hand" means one bench run at that corner with `signoff sim`, outside the sign-off run.
signoff/pending lists every open row with its reason. The swing margin, K_vco spread, drift, hold range, pump
correction, start drift, reference loss, start-up time, bias settling and the window comparator's trip points
are rows of the project's own.

| Row | Limit | Figure (typical / slow / fast) | Run |
|---|---|---|---|
| Lowest frequency (N = 8, band 15, vctrl 0.5 V) | at most 400 MHz | 258.3 / 225.7 / 309.3 MHz | vco bench, sign-off run |
| Highest frequency (N = 16, band 0, vctrl 1.3 V) | at least 800 MHz | 1116.4 / 976.4 / 1308.0 MHz | vco bench, sign-off run |
| Band overlap, share of the narrower band | at least 20 % | 62.2 / 58.6 / 62.9 % | vco bench, sign-off run |
| Trim step | at most 0.1 % | 0.0725 / 0.0613 / 0.0769 % | vco bench, sign-off run |
| Trim step, 30 mismatch samples (typical) | at most 0.1 % | every sample met, 0.0728 to 0.0896 % | trim bench, sign-off run |
| Trim filter time constant | at least 2 us | 12.1 / 15.8 / 9.2 us | vco bench, sign-off run |
| Drift at fixed band, trim and vctrl, -40 to 125 C, lock band and the band either side | at most 3 % | 1.51 / 1.99 / 2.09 % | vco bench, sign-off run |
| K_vco spread, band 8, 0.6 to 1.2 V, N = 8 and 16, -40, 27 and 125 C | at most 25 % | 19.47 / 26.93 / 19.81 % (not met at slow) | vco bench, sign-off run |
| Supply pushing, band 8, trim 32, vctrl at vmid, 1.71 to 1.89 V, N = 8 and 16 | | 149.9 and 260.9 / 69.5 and 144.4 / 256.7 and 421.9 MHz/V, beside K_vco of 162.5 and 144.6 / 126.1 and 108.3 / 206.7 and 191.2 MHz/V | vco bench, sign-off run (no row) |
| Swing margin of the qbuf, -40 to 125 C | at least 30 % | 86.8 / 90.6 / 68.9 % | vco bench, sign-off run |
| Window comparator trip points from the ladder's vhi and vlo, vctrl rising and falling | at most 10 mV | 0.92 / 0.97 / 0.52 mV | wincmp bench, by hand |
| The same at -40 and 125 C with 1.71 and 1.89 V, at each corner's process | at most 10 mV | at most 0.84 / 1.10 / 0.74 mV | wincmp bench, by hand |
| Loop bandwidth over N = 8 to 16 | 1.25 to 5 MHz | 2.96 to 3.33 / 3.04 to 3.32 / 3.11 to 3.34 MHz | model bench, sign-off run |
| Jitter peaking | at most 1 dB | 0.41 / 0.33 / 0.48 dB | model bench, sign-off run |
| Cold start, slowest N | at most 15 us | 12.05 / 13.07 / 10.67 us | model bench, sign-off run, ctrl in d_cosim |
| Reference loss: lock and the pump off and error raised after the last reference edge, N = 16 | at most 400 ns | 241.9 / 227.9 / 244.8 ns | model bench, sign-off run, ctrl in d_cosim |
| Phase excursion while tracking | at most 25 ps | 9.66 / 3.70 / 10.13 ps | model bench, sign-off run, ctrl in d_cosim |
| Hold range each way, worst over N | at least 4 % | 6.76 / 6.95 / 7.85 % | model bench, sign-off run |
| Integrated jitter at 800 MHz (estimate) | at most 10 ps | 10.83 / 10.76 / 10.34 ps (not met) | model bench, sign-off run, noise budget |
| Lock wander, last 10 cycles | at most 10 ps | 0.38 / 0.46 / 0.19 ps | settling run of the loop bench (ring and dividers behavioural, every other block on transistors), sign-off run |
| Static phase error, last 10 cycles | at most 40 ps | 1.5 / 8.8 / 8.0 ps | settling run of the loop bench, sign-off run |
| Reference spur | at most -32 dBc | -53.3 / -59.7 / -50.5 dBc | transistor run of the loop bench (10 cycles on transistors), sign-off run |
| Power at 800 MHz | at most 20 mW (typical) | 7.98 / 6.58 / 10.08 mW | transistor run of the loop bench, sign-off run |
| Pump correction against a pump-off twin, over the model's | at least 0.5 | 0.990 / 0.915 / 0.991 | transistor run and its twin, sign-off run |
| Start drift: fb period change a cycle at the pump's release | at most 0.5 ps | 0.012 / 0.016 / 0.067 ps | twin of the loop bench (12.5 ps step), sign-off run |
| Transistor run: first error, correction towards zero | | 100.2, 97.2 / 98.8, 131.7 / 100.1, 103.7 ps | loop bench, sign-off run |
| Model agreement with the transistor run | at most 20 % | 5.45 / 5.94 / 3.97 % | loop bench, sign-off run |
| Quadrature, nominal devices | at most 12 ps | 0.282 / 0.308 / 0.272 ps | quad bench, sign-off run |
| Duty cycle, nominal devices | 48 to 52 %, stretch | 50.05 to 50.10 / 49.64 to 49.70 / 50.42 to 50.48 % | quad bench, sign-off run |
| Quadrature, 30 mismatch samples at each corner | at most 12 ps | at most 7.79 / 10.06 / 6.57 ps | quad bench, by hand |
| Control logic bench and reset test | 0 failures, 0 unknowns | 0 failures, 0 unknown outputs | logic bench (Icarus), sign-off run |
| Forced-band start from standby, N = 8, band 7, ring 1.6 us late | | lock 7.97 us after the standby release, one retry, no error (typical) | forced_start bench by hand on ad38a4a, fitted loop with ctrl in d_cosim |
| Start from rest (supply ramp, standby release) | at most 1000 ns | 560.9 / 701.1 / 479.2 ns; 959.8 ns at ss, -40 C, 1.71 V and 892.7 ns at ff, 125 C, 1.89 V by hand on the circuits of 0b7887d | start-up bench, sign-off run |
| Bias settled alone (tail current within 1 % of its value 3 us later) | at most 1000 ns | 583.1 / 716.6 / 484.5 ns; 975.5 ns and 950.2 ns at the two crossings by hand on the circuits of 0b7887d | start-up bench, sign-off run |
| Whole transistor loop for 1 us: static phase error, lock wander | | 0.44, 3.11 / 32.30, 4.02 / 10.91, 4.60 ps (slow still settling) | loop_whole bench by hand on d772013, before the bias's start-up repair, 15.8 / 14.6 / 20.2 CPU minutes |

The supply pushing sets what the PLL's supply must hold. A ripple dV from a few hundred kHz up to the loop
bandwidth f_c (about 3 MHz) moves the output edges by about K_push dV / (2 pi f_c f_out), so 1 ps peak at 800 MHz
allows 58 uV peak at the typical corner and 36 uV at the fast one. The IP needs a quiet, regulated supply of its own
(doc/design.rst, Supply pushing).

At the crossings of the ranges, by hand on f199d5f: the loop bench met every loop row at ss, -40 C, 1.71 V and at
ff, 125 C, 1.89 V (start drift 0.052 / 0.027 ps, model error 5.44 / 5.31 %), and the model bench every row but the
jitter estimate (11.02 / 10.31 ps). The trim bench stopped on its own checks there
(doc/design.rst, Crossings; signoff/pending). On the present qbuf the 30 quadrature draws read at most 10.49 ps
at ss, -40 C, 1.71 V and 9.88 ps at ff, 125 C, 1.89 V (quad bench by hand).

The ring's tail filters (R4-1 in doc/design_review.rst) take the jitter estimate to about 5 ps (5.28 / 4.895 ps at
typical / slow by hand on a trial of the filters with the V2I sizing that meets the K_vco spread, every model and
oscillator row met there). On the loop bench with its pump-off twin and the wait of eight cycles they met the start
drift, but the twin's ring ran 0.2 to 0.3 % below the lock point, and the model error missed at typical and fast
(34.5 and 34.9 %), so neither change is in the design yet (doc/failures/loop-tail-filter-kick.md,
vco-kvco-cold.md).

The loop figures come from the two runs that the specification allows where the whole transistor loop would take
over 30 minutes a corner (doc/design.rst, Testbenches). The whole transistor loop for 1 us took 14.6 to 20.2 CPU
minutes a corner by hand on d772013. The estimates of jitter and phase noise come from simulated sensitivities
and device noise (.noise at frozen points of the ring's cycle, charge kicks for the impulse sensitivity), because
ngspice has no periodic noise analysis. The tuning curves, the lock transient (with the pump-off twin) and the
phase noise by source in doc/img/ (tuning_typical.png, lock_typical.png, noise_typical.png) are from the sign-off
run, typical corner.

## Use

Two commands do all the set-up on a fresh machine (Python packages go into build/venv):

| command | what it does |
|---|---|
| `make signoff` | builds everything from source (OpenVAF oscillator model, Verilator library of the logic for d_cosim), then runs `signoff run signoff/tyrstrobe.toml` |
| `make test` | builds, runs the tracker testbench in Icarus, the control logic's d_cosim smoke deck and the pytest tests of the benches' measurement code |

`.ci/run` runs both and prints the open items in signoff/pending. `make crossings` runs the oscillator, trim,
quadrature, model, loop and start-up benches at ss, -40 C, 1.71 V and ff, 125 C, 1.89 V, outside CI. `signoff sim signoff/tyrstrobe.toml
startup --corner typical` runs the start-up bench alone. `make -j3 loop-whole` runs the whole
transistor loop for 1 us from the loop bench's start at the three corners (15 to 20 CPU minutes each on d772013), outside CI. `signoff sim
signoff/tyrstrobe.toml forced_start --corner typical` runs the forced-band start from standby at N = 8 with the
ring 1.6 us late, through the fitted loop with ctrl in d_cosim (about 2.3 CPU minutes), outside CI.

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
