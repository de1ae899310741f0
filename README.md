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

All figures are on the schematic (junction areas and estimated wire loads). The ring, bias, pump and trim DAC
were redesigned for a temperature-flat ring current, a quiet bias, biased band plates and a matched DAC, and the
sign-off run that judges this design ran after the figures below were taken, so the table names the run that
made each figure. "by hand" means one bench run at that corner outside the sign-off run, on the circuit named.
signoff/pending lists every open row with its reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Lowest frequency (N = 8, band 15, vctrl 0.5 V) | at most 400 MHz | 245 / 219 / 287 MHz (typical, slow, fast) | vco bench in the sign-off run of this design |
| Highest frequency (N = 16, band 0, vctrl 1.3 V) | at least 800 MHz | 1062 / 930 / 1232 MHz | vco bench in the sign-off run of this design |
| Band overlap, share of the narrower band | at least 20 % | 62.4 / 56.8 / 67.6 % | vco bench in the sign-off run of this design |
| Trim step | at most 0.1 % | 0.069 / 0.058 / 0.074 % | vco bench in the sign-off run of this design |
| Trim filter time constant | at least 2 us | 12.1 / 15.8 / 9.2 us | vco bench in the sign-off run of this design |
| Drift at fixed band, trim and vctrl, -40 to 125 C | at most 3 % | 0.98 % typical, 3.12 % slow, 3.12 % fast (not met) | vco bench in the sign-off run of this design |
| K_vco at N = 8 / N = 16 (band 8) | 150 MHz/V, plan | 140 / 137, 115 / 109, 178 / 178 MHz/V (typical, slow, fast) | vco bench in the sign-off run of this design |
| Detector and pump gain near zero phase | 1, plan | 1.57 typical, 1.91 slow, 1.41 fast | pfd bench, each corner |
| Pump up/down mismatch, 0.5 to 1.3 V | 4 %, plan | 0.17 %, 0.55 %, 0.22 % (typical, slow, fast) | cp bench, each corner |
| Control logic bench and reset test | 0 failures, 0 unknowns | 0 of 292 checks failed, 0 unknown outputs | logic bench (Icarus) |
| Bandwidth over N = 8 to 16 | 1.25 to 5 MHz | 3.5 to 5.6 MHz typical with the former I_cp = 3.6 x N uA | model bench by hand, this ring |
| Jitter peaking | at most 1 dB | 0.35 dB typical | model bench by hand, this ring |
| Cold start, slowest N | at most 15 us | 11.6 us typical | model bench by hand, ctrl in d_cosim |
| Integrated jitter at 800 MHz (estimate) | at most 10 ps | 7.6 ps typical (bias 7.5 ps, ring 1.1 ps) | model bench by hand, noise budget |
| Ring L(1 MHz) at 800 MHz (estimate) | -96 dBc/Hz, plan | -104.6 dBc/Hz typical | noise budget by hand |
| Whole loop at 800 MHz, previous ring | lock 10 ps, static 40 ps, spur -32 dBc, power 20 mW | wander 5.7 ps, static 41.6 ps, spur -53.9 dBc, power 8.1 mW (typical) | loop bench by hand with ctrl in d_cosim, previous ring and bias |

The estimates of jitter and phase noise come from simulated sensitivities and device noise (.noise at frozen
points of the ring's cycle, charge kicks for the impulse sensitivity), because ngspice has no periodic noise
analysis. The model bench ran before the pump current was lowered to 2.5 x N uA for the detector's gain near
zero phase, so its bandwidth figures are the former design's. The trim, quadrature, start-up and model
benches are built but are not in the sign-off run yet, for CI's time (signoff/pending). The tuning curves and
the lock transient in doc/img/ are from the previous ring.

## Use

Two commands do all the set-up on a fresh machine (Python packages go into build/venv):

| command | what it does |
|---|---|
| `make signoff` | builds everything from source (OpenVAF oscillator model, Verilator library of the logic for d_cosim), then runs `signoff run signoff/tyrstrobe.toml` |
| `make test` | builds, runs the tracker testbench in Icarus, the control logic's d_cosim smoke deck and the pytest tests of the benches' measurement code |

`.ci/run` runs both and prints the open items in signoff/pending. `make crossings` runs the oscillator and
loop benches at ss, -40 C, 1.71 V and ff, 125 C, 1.89 V, outside CI.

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
