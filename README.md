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

RESULTS_TABLE

Every figure names the run that made it. Nothing here is drawn yet, so every figure comes from the schematic
(with junction areas and estimated wire loads) or from the behavioural model.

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
