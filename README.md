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

All figures below are on the schematic (junction areas and estimated wire loads), from one sign-off run of the
project on this machine (`make signoff`, 8 cores, 30 minutes). The whole-loop figures come from the 1 us
transistor run of the loop bench at N = 16. The settling residue comes from the behavioural model with the
ring's measured gain.

| Row | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency (N = 8, band 15, vctrl 0.5 V) | at most 400 MHz | 271 MHz | 329 MHz | 242 MHz | vco bench |
| Highest frequency (N = 16, band 0, vctrl 1.3 V) | at least 800 MHz | 1088 MHz | 1161 MHz | 1089 MHz | vco bench |
| Band overlap, share of the narrower band | at least 20 % | 50.6 % | 20.8 % | 69.7 % | vco bench |
| Trim step | at most 0.1 % | 0.073 % | 0.062 % | 0.078 % | vco bench |
| Trim filter time constant | at least 2 us | 12.0 us | 15.6 us | 9.2 us | vco bench |
| K_vco at N = 8 / N = 16 (band 8) | 150 MHz/V, plan | 143 / 103 MHz/V | 103 / 76 MHz/V | 208 / 145 MHz/V | vco bench |
| Lock wander, last 10 cycles of 1 us | at most 10 ps | 6.1 ps | 0.30 ps | 0.69 ps | loop bench, whole transistor loop |
| Static phase error, last 10 cycles | at most 40 ps | 41.1 ps (not met) | 18.8 ps | 18.4 ps | loop bench, whole transistor loop |
| Reference spur at 800 MHz | at most -32 dBc | -53.5 dBc | -64.7 dBc | -57.8 dBc | loop bench, whole transistor loop |
| Power at 800 MHz | at most 20 mW | 7.59 mW | | | loop bench, whole transistor loop |
| Phase error at the first pumped cycle | 100 ps, plan | 102.3 ps | 104.4 ps | 115.3 ps | loop bench, whole transistor loop |
| Band and lock voltage found | | 5, 0.885 V | 6, 0.736 V | 5, 0.868 V | loop bench, oscillator deck |
| CPU of the 1 us transistor run | 25 min, plan | 17 min | 15 min | 21 min | loop bench |
| Mean error of cycles 80 to 89 (settling residue) | 1 ps, budget | 1.2 ps | 1.4 ps | 0.8 ps | behavioural model with the measured K_vco |

The static phase error at the typical corner is not met. The ring's switched-off band capacitors have floating
bottom plates that settle over microseconds, so the ring speeds up by about 0.05 % during the run and the loop
ends up tracking a slow vctrl ramp (doc/failures/ring-floating-bank.md). The rows of the model, quad, logic and
flow benches are not built yet. signoff/pending lists every open item with its reason. The tuning curves and
the lock transient at the typical corner are in doc/img/, copied from that run's bench folders (the vco and
loop benches write them).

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
