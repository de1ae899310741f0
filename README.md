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
   bias (beta multiplier, N scaling, trim DAC, RC filter, vhi/vmid/vlo) feeds cp, ring, wincmp
   logic (SystemVerilog): tracker now; sequencer, band search, lock detect and registers to come
```

## Results

All figures below are on the schematic (junction areas and estimated wire loads), from the sign-off run of
2026-12-20 on this machine. The loop figures at the typical and slow corners were computed by the present loop
bench from that run's whole-loop waveforms; the run itself stopped at its older check of the starting phase.

| Row | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency (N = 8, band 15, vctrl 0.5 V) | at most 400 MHz | 272 MHz | 330 MHz | not measured | vco bench |
| Highest frequency (N = 16, band 0, vctrl 1.3 V) | at least 800 MHz | 1095 MHz | 1169 MHz | not measured | vco bench |
| Band overlap, share of the narrower band | at least 20 % | 49.7 % | 20.7 % | not measured | vco bench |
| Trim step | at most 0.1 % | 0.073 % | 0.062 % | not measured | vco bench |
| Trim filter time constant | at least 2 us | 12.0 us | 15.6 us | not measured | vco bench |
| K_vco at N = 8 / N = 16 (band 8) | 150 MHz/V, plan | 143 / 104 MHz/V | 103 / 76 MHz/V | not measured | vco bench |
| Lock wander, last 10 cycles of 1 us | at most 10 ps | 3.5 ps | 0.11 ps | run timed out | loop bench, whole transistor loop |
| Static phase error, last 10 cycles | at most 40 ps | 14.2 ps | 20.6 ps | run timed out | loop bench, whole transistor loop |
| Reference spur at 800 MHz | at most -32 dBc | -66.0 dBc | -63.7 dBc | run timed out | loop bench, whole transistor loop |
| Power at 800 MHz | at most 20 mW | 8.76 mW | | | loop bench, whole transistor loop |
| Phase error at the first pumped cycle | 100 ps, plan | 56.7 ps | 58.7 ps | run timed out | loop bench, whole transistor loop |
| Mean error of cycles 80 to 89 (settling residue) | 1 ps, budget | 1.2 ps | 1.4 ps | run timed out | behavioural model with the measured K_vco |

At the fast corner the loop bench found band 6 and a lock voltage of 1.045 V with K_vco = 161 MHz/V, but its
whole-loop run was stopped by that run's 80-minute bench limit, now 110 minutes. The oscillator bench stops at
the fast corner on a window too short for the slowest bands, and the rows of
the model, quad, logic and flow benches are not built yet. signoff/pending lists every open item with its
reason. The tuning curves and the lock transient at the typical corner are in doc/img/.

## Use

Two commands do all the set-up on a fresh machine (Python packages go into build/venv):

| command | what it does |
|---|---|
| `make signoff` | builds everything from source (OpenVAF oscillator model, Verilator library of the logic for d_cosim), then runs `signoff run signoff/tyrstrobe.toml` |
| `make test` | builds, runs the logic testbench in Icarus, the d_cosim smoke deck and the pytest tests of the measurement code |

`.ci/run` runs both and prints the open items in signoff/pending.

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
| model/ | behavioural model, the oscillator and loop benches, measurement code |
| signoff/ | sign-off configuration, the specification's limits and the list of open items |
| doc/ | design notes, design review table and failure notes |
| tests/ | pytest tests, the logic testbench and test inputs |
