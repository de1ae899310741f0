tyrstrobe design
================

tyrstrobe multiplies a 50 MHz reference by an even N from 8 to 16. The loop is a third-order charge-pump PLL
with a second integrator in the ring's tail bias. The proportional path dominates, so the loop stays
over-damped. The band bank takes up process, and the trim loop takes up drift, so the control voltage
can stay in the middle of its window.

Loop
----

The crossover is f_c = K_pd I_cp R K_vco / (2 pi N), where K_pd is the detector and pump's gain near zero
phase. The pump current is proportional to N and the ring's base tail current is too, taken from the same
bias, so K_vco (the V2I gain G times the ring's df/dI) should be the same for every N, and the crossover with
it. The detector bench measures K_pd with the pump at N = 16 and vctrl at 0.9 V, as the slope of charge per
reference cycle over phase between -50 and +50 ps, divided by I_cp. On the schematic it is 1.57 at the
typical corner, 1.91 at the slow corner and 1.41 at the fast one, against 1.04, 1.07 and 1.02 between -1 and
+1 ns. The excess comes from the detector's output gates, whose slow falling tail lets a leading pulse end
later the longer it leads (doc/failures/pfd-gain-near-zero.md). A detector with wider output stacks brought
it to 1.13 to 1.20 but spread the reset pulse over 108 to 175 ps, so we kept the detector and carry the
measured K_pd in the loop gain. I_cp is therefore 2.5 x N uA rather than the 3.6 x N uA that an ideal
detector would need, and the model bench takes K_pd and the local K_vco at each N's lock point from its own
runs at the corner. With R = 25 kohm and C1 = 45 pF the zero is at 141 kHz.

The pump mirrors the ring's own N-scaled reference, so I_cp falls with temperature as the ring's current does.
The product R K_pd I_cp / N, which sets the crossover for a given K_vco, then spans 97 to 111 kohm uA over the
three corners (model bench by hand on 6f6fffb). With the pump on the beta multiplier it was about 75 at the fast
corner and 140 at the slow one, from the pump's operating points and the detector gains of the sign-off run of
8021189. What is left of the bandwidth's spread comes from K_vco at the lock points. With a
ring whose K_vco is 150 MHz/V within 25 %, the transfer functions fitted at each corner give 2.1 to 4.4 MHz over
N and corners at the present I_cp, so the pump stays at 2.5 x N uA at typical.

The same bench finds the pump's charge per cycle balanced with fb 20 ps ahead of ref at the detector's pins
at the typical corner (27 ps slow, 17.5 ps fast), which is part of the static phase error. The pump's enable
passes each output cascode gate through a transmission gate, because vcasn sits near 0.93 V at ss, -40 C and
1.71 V. While the pump is off those gates sit at the rails, and when pump_en rises they take their charge from
vcasp and vcasn, so a MOS capacitor of ten times the switched gate's area holds each of the two nodes. The pump
then reaches 90 % of I_cp 1.2 to 1.7 ns after pump_en rises at the three corners and 4.9 ns at ss, -40 C,
1.71 V, against 6.6 to 7.6 ns without them (pump bench's decks by hand on 30fc11f).

The window comparator samples vctrl on the falling reference edge. Its levels come from a resistor ladder
across the supply, so vhi is 10/18 and vlo 8/18 of vdd (1.0 and 0.8 V at 1.8 V, 0.95 and 0.76 V at 1.71 V).
Each side has an always-on preamp ahead of a StrongARM latch and a set-reset hold stage. The preamp is an
nfet pair with cascodes, which keep the latch's kickback off vctrl, and diode-connected pfet loads. Those
loads hold its outputs one pfet V_GS under vdd, which is about 0.5 V when cold at 1.71 V and over 1 V when
hot, so the latch takes them on a pfet input pair whose sources sit near vdd and always sees about one V_GS
of drive. With the ladder's levels, the clock through the reference path and vctrl behind the loop filter,
both trip points lie within 1.1 mV of their levels on either slope of vctrl, at the three corners and at -40
and 125 C with 1.71 and 1.89 V, and one decision moves vctrl by at most 0.17 mV (wincmp bench by hand,
schematic).

The tracker (rtl/tracker.sv) steps an 11-bit up/down counter once every 32 reference cycles, up while vctrl
is above vhi and down while it is below vlo. The top six bits are the trim code, so a run of decisions moves the DAC at most once
every 1024 cycles. One code is 0.08 % of the ring current, and the DAC output reaches the ring through a
10 us RC filter, so the loop sees a slow ramp rather than a step. While trim_load is high the filter
resistor is bypassed so that a new code loads in about 0.1 us.

Blocks
------

Each block is one subcircuit in spice/, on kit devices, with junction areas and estimated wire loads.
spice/tyrstrobe_analog.spice joins them.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Cell
     - Ports
     - Design
   * - refbuf
     - in out vdd vss
     - CMOS inverter chain, driven through 50 ohm with 100 ps edges
   * - pfd
     - ref fb up upb dn dnb vdd vss
     - NAND three-state detector with a delayed reset (reset pulse 120 to 160 ps), complementary outputs
       for the pump's steering switches
   * - cp
     - up upb dn dnb ipump pump_en vctrl vdd vss
     - cascoded current-steering pump, I_cp mirrored 1:1 from ipump, dummy branch held at vctrl by two
       OTAs in parallel (nfet and pfet input) for a 0.5 to 1.3 V range
   * - lpf
     - vctrl vc1 vss
     - R = 25 kohm res_high_po, C1 = 45 pF and C2 = 0.4 pF cap_mim_m3_1; vc1, the node between R and C1, is
       brought out so that the bias can preset it
   * - ring
     - vctrl vmid iring itrim band3..band0 p0..p3 n0..n3 vdd vss
     - four pseudo-differential current-starved stages (nfet_01v8_lvt) with weak cross-coupling, a pfet
       tail of 7.5 x (iring + itrim), a V2I on a native pair degenerated by about 6 kohm of res_high_po whose
       low-threshold output mirror of 4.5 adds about 5 x (iring + itrim) at vmid, and a
       binary MIM band bank on all eight nodes (code 0 fastest); an off unit's bottom plate is held at vdd by a
       pfet that its own band bit turns off with the switch on, so the plate never clips on the switch's junction
       and settles within about 10 ns of a band change
   * - wincmp
     - vctrl vhi vlo clk hi lo vdd vss
     - two comparators, each a preamp (nfet pair of 1.5/0.5 with cascodes and pfet diode loads) ahead of a
       StrongARM latch on a pfet input pair and a NAND hold stage; hi and lo are static between rising clk
       edges
   * - div2
     - in out outb vdd vss
     - TSPC divide-by-2 with nfet_01v8_lvt pull-downs
   * - divn
     - in n_sel2 n_sel1 n_sel0 out vdd vss
     - static 3-bit counter that reloads 4 - n_sel, so M = 4 + n_sel; out is retimed by one flip-flop so
       its delay does not depend on M
   * - bias
     - n_sel2..0 trim5..0 trim_load standby preset1 preset0 vctrl vc1 ipump iring itrim vhi vmid vlo vdd vss
     - beta multiplier with start-up and a falling reference (vgs over a kit resistor), mixed so that the
       ring's current falls with temperature; N legs from the mixed reference for the ring (iring = N x 10 uA
       at typical) with its mirror gate filtered at 9 kHz, and the pump mirrored from the same reference before
       the filter (I_cp = 2.5 x N uA at typical); a trim
       DAC of 63 units with a thermometer-coded top behind a 10 us RC filter; a resistor ladder of 4.5 kohm
       for the window levels; preset switches that tie vctrl and vc1 together to vlo (01), vmid (10) or vhi (11)
   * - qbuf
     - inp inn ref bypass standby out vdd vss
     - level shifter with a pfet mirror load and followers, a ring-select NAND and an output NAND wide
       enough for a clkbuf_8 plus 50 fF; standby forces out low and turns the converter off

The current pins ipump, iring and itrim are sinks: the consumer holds each pin with a diode-connected pfet
and the bias pulls its current out. Long pfets in this kit need about 1 V of source-gate voltage, so the
pins sit near 0.5 to 0.8 V and the bias outputs are sized to stay saturated there.

The ring's stages 0 and 2 give the four phases (p0 at 0, p2 at 90, n0 at 180 and n2 at 270 degrees). A
fifth qbuf on stage 1 drives the dividers and a sixth on stage 3 is a matched dummy. Each node of stages 0
and 2 carries two qbuf inputs and each node of stages 1 and 3 one, so every 90 degree spacing spans one
lightly and one heavily loaded stage.

The tail current's noise sets the jitter estimate. The bias filters the gate of its ring sink at 9 kHz, but
the sink itself, the ring's iring diode and the V2I's sink diode come after that filter and reach the ring with
a gain of about 12.5 (doc/failures/noise-bias-share-n16.md). Filters of their own on the gates of the ring's
pfet tail mirror and of the V2I pair's nfet sinks (about 19 Mohm of res_xhigh_po onto 13 pF to each mirror's
source rail, bypassed while trim_load is high) took the estimate to 6.16, 4.81 and 4.97 ps at the typical, slow and
fast corners in a clean-clone run of .ci/run on b456c9a, with the V2I sink xs1 then 82 % of the tail's noise. In the
same run the loop bench's transistor cycles moved away from zero at typical and fast. A trace by hand showed
that the bypass's channel charge is not the cause: dummy switches brought it to about 1 uV on the filtered
gates, and the cycles still moved away, as they did with the bypass held closed. The ring's period was
still moving at the release, because the loop bench then started with ctrl's outputs low for 10 to 30 ns
(doc/failures/loop-tail-filter-kick.md). The cosim is now built so that they hold their reset values from the
first instant, and the loop bench judges the pump against a twin, but the filters have not been run on that
bench and are not in the design yet.

The V2I's vctrl side used to leave saturation above about 0.9 V, because its pfet_01v8 output diode held v2i
near 0.9 V while the native device's source follows vctrl about 0.15 V below it. K_vco at 1.2 V was then a
fifth of that at 0.9 V, and the spread over 0.6 to 1.2 V was 75 % at typical. The output diode, its mirror
and the vmid side's copy are now pfet_01v8_lvt at l = 0.7, which hold v2i at 1.2 to 1.3 V. The native pair
is at l = 0.65 with four fingers, because at l = 0.5 its threshold rose as its drain fell and took a quarter
off the gain, and R_deg is about 6 kohm for K_vco near 150 MHz/V (doc/failures/ring-v2i-drain-headroom.md).
The tail currents still scale with N, and the pair never runs out of its tail current up to 1.3 V.

The qbuf's former DCVSL level shifter ratioed the ring's swing against cross-coupled pfets driven from the
full supply, and it stopped at ff, 125 C, where that swing is smallest (doc/failures/qbuf-fast-hot-swing.md).
Its pull-up on b is now a copy of the current that the inp side draws through a diode-connected pfet on a,
so it switches where the two input currents cross, whatever the swing. An AC-coupled qbuf, also tried, met the margin but raised the ring's drift at fixed codes at the
slow corner from 1.83 to 2.88 %, against 3 %.

The four qbufs' delays from the ring's crossing, about 300 ps, set the quadrature error of the mismatch samples,
since the ring's taps sit within a few ps of a quarter cycle. A threshold offset on the input nfet moves an
output edge by about 0.4 ps/mV, and one on the mirror pfet that lifts b by about 0.26 ps/mV, so each device
of the level shifter has twice the width (and twice the area) that the ring's load first allowed, and the
ring-select NAND, which sets the duty cycle, was widened and retrimmed with it. The 30 samples then read at
most 7.79 / 10.06 / 6.57 ps at the typical / slow / fast corners against 12 ps (quad bench by hand,
schematic), and the wider gates cost the ring about 4 % of its highest frequency at the slow corner
(doc/failures/qbuf-delay-mismatch.md).

The qbuf has no regenerative inverter pairs after its level shifter. An earlier version restored the
crossing point with two cross-coupled inverter levels, and together with an unloaded dummy gate this made
the whole-loop run need about 12 Newton iterations per time point at the fast corner (ff, -40 C) against 5
at typical, which more than doubled its CPU time (doc/failures/qbuf-newton-cost.md).

Control logic
-------------

ctrl (rtl/ctrl.sv) runs on the reference clock, apart from the fb counter, which runs on fb. rst_n is
synchronised into both domains, so the registers take writes from the third rising reference edge after its
release. After reset, and after every cold start, the sequencer holds trim_load high and the pump off for
the bias wait, with vctrl and vc1 preset to vmid. The band search then tries codes 8, 4 or 12, and so on,
and counts the code it points to a fifth time, so the end codes are always measured. Each step holds the
band for 6 cycles and counts fb over 48. The code with the least count error of the five is kept. If that
is band 0 or 15 and still off outward by more than 57.6 / N counts, error is raised and the pump is never
released. Otherwise vctrl and vc1 are preset for 8 cycles to vhi when the kept count was low, vlo when it
was high and vmid when it was exact, and the pump starts on the next falling reference edge.

fb is counted by a counter on fb itself. The window flag is launched on the falling reference edge, half a
cycle from the fb edge in lock, and synchronised into the fb domain. The frozen count comes back through a
two-flop handshake. Lock is declared after four windows of 64 reference cycles that each count 64 fb edges.
From then on the difference of fb and reference edges is kept across windows, and lock drops when it has
moved by two, so a steady error under 1/64 that slips cycles still drops lock. A window whose fb does not
answer within 12 cycles of opening, or whose handshake does not finish within 32 cycles, times out, so a
stopped ring never hangs the logic. Twelve cycles is over twice the answer time of the slowest fb that a
band gives during the search (0.6 of the reference, three fb edges and two reference flops), and a ring
that starts later than that in a window times out rather than being read as a slow band. The first time-out
of a search starts the cold start again, bias wait included, and only a second one raises error. A forced
band gets no count before the pump runs, so its first lock window is where a late ring shows, and the first
time-out there goes back to the bias wait with the pump off in the same way. Any other time-out while
acquiring or locked raises error at once. After 64 windows without lock the sequencer raises error
too. The tracker runs only while locked and track_en is set. A change of N, of search_en, force_band or
force_trim, and every exit from bypass or standby starts a cold start.

A stopped reference would freeze ctrl with lock high and the pump pulling vctrl to a rail, so a watchdog
(rtl/ref_watchdog.sv) runs on fb. The reference side counts its edges in a 4-bit Gray code, and the fb side
raises ref_lost after 8 fb cycles in which that code has not moved. A plain toggle would look still to an fb
at half the reference. ref_lost gates lock and pump_en off, holds trim_load high and raises error through one
gate each, without waiting for a reference edge. Once the reference returns, ref_lost reaches the sequencer
through two flops and holds it in its bias wait. It falls only after the sequencer reports back that it is
waiting with lock and the pump off, so the gated outputs never show a stale lock, and the cold start then
resumes. In the logic bench lock and the pump drop and error rises 227.9 ns after the last reference edge,
at N = 16 in lock (Icarus). Bypass holds vctrl and vc1 at vmid through the preset, and the bias turns the
ring, pump and trim currents off, so the ring, both dividers and the fb and dummy qbufs stop.

Since bypass and standby stop fb, the watchdog cannot clear ref_lost during either mode. Take a reference
that stops while locked and comes back just before bypass is written: error would stay high through the
whole mode, though the register write itself shows that the reference runs. ctrl therefore leaves ref_lost
out of error while either mode is set, and after the mode until the watchdog clears it in the bias wait.
ref_lost still gates lock and the pump throughout. The watchdog toggles an epoch bit on every new loss, and
a loss whose epoch differs from the one that the mode answered shows on error at once, so a reference that
stops again in the few cycles after the mode is still flagged. While a mode is set fb is stopped, so a
reference lost during the mode is seen only after it.

.. list-table::
   :header-rows: 1
   :widths: 8 12 64 10

   * - Address
     - Name
     - Contents
     - Reset
   * - 0x0
     - DIVIDE
     - N, even 8 to 16 (n_sel = (N - 8) / 2). An odd or out-of-range N is ignored and sets bad_write
     - 16
   * - 0x1
     - CONTROL
     - [0] search_en, [1] track_en, [2] relock_en, [3] force_band, [4] force_trim, [5] bypass, [6] standby
     - 0x07
   * - 0x2
     - BAND
     - forced band [3:0], driven as soon as force_band is set
     - 8
   * - 0x3
     - TRIM
     - forced trim [5:0]; with force_trim the tracker's moves from 32 are added to it, clamped at 0 and 63
     - 32
   * - 0x4
     - WAIT
     - bias wait in reference cycles; lowering it below the cycles already waited ends the wait at the next edge
     - 50
   * - 0x8
     - STATUS
     - [0] lock, [1] error, [2] bad_write (sticky, write 1 to clear), [7:4] state
     - 0
   * - 0x9
     - BAND_NOW
     - band in use, read only
     - 8
   * - 0xA
     - TRIM_NOW
     - trim in use, read only
     - 32
   * - 0xB
     - COUNT
     - last fb count of a 48- or 64-cycle window, read only, saturates at 255
     - 0

Reads are combinational from reg_addr. Other addresses read 0, and a write to them or to 0x9 to 0xB is
ignored and sets bad_write. CONTROL bit 7 reads 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Code
     - State
     - Action
   * - 0
     - WAIT
     - bias wait: trim_load high, pump off, tracker held at 32, preset vmid if a search follows
   * - 1
     - SETTLE
     - trial band set and held for 6 cycles
   * - 2
     - COUNT
     - fb counted over 48 cycles; after the fifth count the kept code goes to PRESET, or to ERROR
   * - 3
     - PRESET
     - vhi, vlo or vmid by the sign of the kept count error, for 8 cycles
   * - 4
     - LOAD
     - search skipped (forced band or search off): one cycle, no preset; the first lock window's time-out
       returns to WAIT once
   * - 5
     - ACQUIRE
     - pump running, fb counted in 64-cycle windows until four in a row count 64
   * - 6
     - LOCKED
     - lock high, tracker running; a slip of two goes to WAIT (relock_en) or back to ACQUIRE
   * - 7
     - ERROR
     - error high, pump off, trim_load high, preset open, until a cold start
   * - 8
     - BYPASS
     - pump, tracker and counts stopped, preset vmid
   * - 9
     - STANDBY
     - pump, tracker and counts stopped

With search_en clear and both force bits set, a cold start loads the forced band and trim and releases the
pump with no preset, from wherever vctrl stands. The loop bench uses this mode to start the transistor run
from its preset codes and voltages. The search takes 302 reference cycles (6.04 us), against 270 in the
plan, because each step also waits about 6 cycles for the handshake.

A forced band's retry was run once through the fitted loop with ctrl in d_cosim (bench forced_start, by hand
with `signoff sim signoff/tyrstrobe.toml forced_start --corner typical` on ad38a4a, 2.3 CPU
minutes). After reset DIVIDE = 8, BAND = 7 (the fitted band at N = 8) and CONTROL = 0x4A (force_band,
track_en, standby) are written, with vctrl and vc1 at the lock point, 0.825 V. Standby is released at 1.0
us, and the model ring is held at its 1 MHz floor, where fb gives no edge, for 1.6 us after that. The first
lock window opens 1.06 us after the release and times out with no fb. Meanwhile the pump has run up alone,
so vctrl peaks at 1.65 V (the 0.5 V step of I_cp R on top of vc1). The sequencer goes back to its bias wait,
and releases the pump again 2.36 us after the release with vc1 at 1.064 V. Lock is declared 7.97 us after
the standby release and the phase is within 20 ps from 8.47 us, with two pump releases and no error. This is
not a sign-off row, and it was not run at the slow and fast corners.

Drift and hold range
--------------------

At fixed band, trim and vctrl the ring's frequency rises with temperature at a fixed current, because its
swing follows the threshold voltage. The bias therefore mixes the beta multiplier's current (8 uA at typical),
which rises with temperature, with a falling reference (the vgs of an nfet over 50 kohm of res_generic_nd,
9.4 uA at typical) and a small cold booster, so that the ring's current falls by about 27 % from -40 to 125 C
and the frequency stays flat. The pump mirrors the ring's N-scaled reference, so I_cp follows the same curve
and the loop gain does not grow with the ring's K_vco at the slow corner and 125 C
(doc/failures/bias-pump-temperature.md). The tail mirrors are 0.5 um long, the V2I's output mirrors 0.7 um, and the V2I pair is balanced, because
the short mirrors lost 12 % of their current at -40 C (doc/failures/ring-tail-temperature.md). The switches of
the ring's N legs are 0.5 um long, because at N = 8 the legs that are off leaked into the tail mirror through
0.15 um switches by up to 10 % of the ring current at the fast corner and 125 C, which made the drift follow
the process (doc/failures/bias-off-leg-leakage.md). The reference currents are four times what they were at the
same current densities, so that the mirror gates they drive settle at power-up
(doc/failures/bias-mirror-gate-settling.md).

The bias must settle well inside the sequencer's wait of 50 reference cycles, from the supply ramp and from
standby. Every node that slews on the way was made small for its current. The beta multiplier's nfets are
w = l = 2, the falling reference's pfet copies (vcq) w = 1, l = 2, and the booster's w = 0.5, l = 1, with every leg
the size of its own diode, so the mix keeps its ratios. The booster gate needs this most, because at 27 C its
current is near zero. The falling reference starts through a native follower, since cb works at 1.33 V at ss
and -40 C, above what an nfet follower reaches from vdd. Its gate is clamped at a copy of xcm2 over xcm1, so it
stops near cb's working level and the reference does not overshoot and fall back to zero at ff and 125 C
(doc/failures/bias-reference-overshoot-hot.md). The sense device that turns the follower off has 16 units,
because with four the pull-up chain held the follower on at the fast corner at every temperature
(doc/failures/bias-reference-injector-left-on.md). The bypass pairs across the ring sink's and the trim's
filters are w = 8 and w = 4 with half-size dummies, so the 8.5 pF filter cap follows vbnn at ss and -40 C and
a falling trim_load moves vbnr by at most 19 uV. The changes moved the settled currents by -1.0 to -1.7 % at
27 C (doc/failures/bias-startup-settle.md).

In the sign-off run on dc5d7ba (oscillator bench, schematic) the frequency at trim 32 and vctrl = vmid moves over
-40, 27 and 125 C by the amounts below, in the band nearest N x 50 MHz (the lock band) and the band either side.

=========  ====================================  ====================================
corner     N = 8, bands (lock band in middle)    N = 16, bands (lock band in middle)
=========  ====================================  ====================================
typical    1.00 / 0.97 / 1.60 % (6, 7, 8)        0.71 / 0.71 / 0.81 % (5, 6, 7)
slow       2.01 / 1.56 / 1.50 % (3, 4, 5)        2.11 / 1.77 / 1.52 % (1, 2, 3)
fast       1.72 / 1.71 / 2.06 % (12, 13, 14)     1.61 / 1.59 / 2.30 % (10, 11, 12)
=========  ====================================  ====================================

The margins that follow were read from the oscillator bench on the ring before the pfet plate keepers, whose
drift at typical was 0.98 % at N = 8. The trim holds +1.82 % and -1.93 % from its mid code at N = 16, and
+2.06 % and -2.23 % at N = 8. Between the window edges and vctrl of 0.5 and 1.3 V the control voltage adds
5.7 % and 5.8 % at N = 16 and 11.3 % and 11.5 % at N = 8, read from a straight line between the 0.5 V and
1.3 V points, which overstates the upper margin because the gain flattens above 1.1 V. The worst search
residue is half a band step (4.3 % at N = 16, 4.8 % at N = 8), and bringing vctrl back into the window takes
at most 0.24 % of trim. That leaves about 7.3 % up and 7.5 % down at N = 16, and about 13 % each way at N = 8,
against a drift at fixed codes of 2.5 % at most over the corners, about a third of the smaller margin.

Supply pushing
--------------

The ring runs from vdd, and the V2I compares vctrl with vmid, which the bias's ladder takes from vdd, so the
ring's frequency moves with the supply at a fixed control voltage. In the loop vctrl sits on C1 to ground, so
this is the pushing that the loop sees. The oscillator bench measures it at band 8, trim 32 and vctrl held at
the corner's vmid, with the IP's supply and the logic levels moved together to 1.71, 1.80 and 1.89 V, each
point from its own operating point at the corner's process and temperature. The figures below are from the
clean-clone run of .ci/run on 3bf4b24 (schematic), and runs by hand on 923c5b6 gave the same:

========  ====  =========  =========  =========  ===========  ===========
corner    N     1.71 V     1.80 V     1.89 V     pushing      K_vco
========  ====  =========  =========  =========  ===========  ===========
typical   8     365.3 MHz  378.3 MHz  392.3 MHz  149.9 MHz/V  162.5 MHz/V
typical   16    688.1 MHz  711.3 MHz  735.1 MHz  260.9 MHz/V  144.6 MHz/V
slow      8     327.6 MHz  333.9 MHz  340.1 MHz  69.5 MHz/V   126.1 MHz/V
slow      16    607.5 MHz  620.7 MHz  633.5 MHz  144.4 MHz/V  108.3 MHz/V
fast      8     413.9 MHz  436.8 MHz  460.1 MHz  256.7 MHz/V  206.7 MHz/V
fast      16    783.7 MHz  822.0 MHz  859.7 MHz  421.9 MHz/V  191.2 MHz/V
========  ====  =========  =========  =========  ===========  ===========

K_vco here is the chord of band 8 from vctrl 0.5 to 1.3 V at the corner's own supply, from the same runs.

A volt on the supply thus moves the ring 0.55 to 2.2 times as much as a volt on vctrl, most at N = 16 and the
fast corner. To the loop, a supply ripple dV is a frequency error of K_push dV at the ring, K_push being the
pushing above. Between the filter zero (141 kHz) and the loop bandwidth
f_c (about 3 MHz) the loop leaves a phase error of about that error over f_c, and above f_c the error falls
as 1/f_m. The worst time error at the output is therefore about dt = K_push dV / (2 pi f_c f_out), for ripple
anywhere from a few hundred kHz to a few MHz. For example, to keep ripple below 1 ps peak at 800 MHz the supply
must stay within 58 uV peak at the typical corner and 36 uV at the fast one (N = 16), and within 50 and 29 uV
at 400 MHz (N = 8). The IP therefore needs a quiet supply of its own, such as a regulator whose rejection holds
up to a few MHz, and must not share a rail with switching logic. Below the filter zero the phase error falls
in proportion to the ripple's frequency.

Crossings
---------

`make crossings` runs the oscillator, trim, quadrature, model, loop and start-up benches at ss, -40 C, 1.71 V
and at ff, 125 C, 1.89 V, outside CI. The table below comes from runs by hand with `signoff sim` and the
crossing's corner and temperature on db262a7 (schematic), before the bias's start-up repair, whose operating
point moved the ring's currents by about 1.5 %. The trim bench was not run there, and the runs were stopped
before their mismatch samples of the oscillator and loop benches had finished. On the circuits of 0b7887d the oscillator bench
read drift 1.99 %, K_vco spread 27.30 % (over 25), swing margin 90.6 % and a range of 220.78 to 996.95 MHz at
ss, -40 C, 1.71 V, and drift 2.22 %, K_vco spread 21.71 %, swing margin 68.9 % and 312.82 to 1262.62 MHz at
ff, 125 C, 1.89 V, and the start-up bench started every run at both crossings (Testbenches, below).

=======================  ==========================================  ==========================================
bench                    ss, -40 C, 1.71 V                           ff, 125 C, 1.89 V
=======================  ==========================================  ==========================================
oscillator               every segment ran; range 224.0 to 1008.4    every segment ran; range 330.7 to 1263.8
                         MHz, overlap 50.96 %, trim step 0.0783 %,   MHz, overlap 56.23 %, trim step 0.0595 %,
                         drift 2.11 %, swing margin 91.0 %,          drift 2.30 %, swing margin 69.8 %,
                         K_vco spread 25.88 % (over 25)              K_vco spread 23.83 %
model                    bandwidth 3.377 to 3.684 MHz, peaking       bandwidth 2.444 to 2.679 MHz, peaking
                         0.320 dB, cold start 12.57 us, tracking     0.544 dB, cold start 11.85 us, tracking
                         13.60 ps, hold 6.826 %, jitter 11.25 ps     7.77 ps, hold 6.598 %, jitter 10.27 ps
quadrature               0.270 ps, duty 51.83 to 51.89 %; three      0.487 ps, duty 48.80 to 48.88 %; three
                         samples 4.11 to 7.81 ps                     samples 4.93 to 7.55 ps
loop                     failed before the runs: the ring gave no    lock wander 0.18 ps, static phase error
                         edge in 12 ns at N = 16, band 3, vctrl      7.37 ps, spur -49.8 dBc, 9.08 mW, model
                         0.974 V in the lock-point search            error 28.9 %, correction 50.8 ps from an
                                                                     88.1 ps start
=======================  ==========================================  ==========================================

The oscillator bench's first mismatch sample at the hot crossing read a drift of 4.59 % against the nominal
devices' 2.30 %, and a swing margin of 51.7 %. The oscillator bench in the sign-off run uses nominal devices
only, so the drift row does not see this. The sample's drift is not traced yet. The jitter estimates come from simulated sensitivities and device noise.

The loop bench with its twin was run again at both crossings by hand on the sign-off run's code (31272ed with
the notes after it). At ff, 125 C, 1.89 V every loop row was met then, and at ss, -40 C, 1.71 V the bench stopped
in its lock-point search, because ngspice found the second refine run's operating point only through its
transient op, which left the bias's filters unsettled and the ring crawling (failure note "Loop bench: no edge at
the cold crossing"). From 413d558 on, the tuning runs start from a running ring's state and fail on such a
start. We ran the loop bench on 413d558 with `signoff sim`, one run at a time, at both crossings and at the
three sign-off corners. The table gives each figure as old / new, the old ones from the clean-clone run of
.ci/run on 31272ed at the corners and by hand on the same code at the hot crossing.

=======================  ===============  ===============  ===============  =================  =========
figure                   typical          slow             fast             ff, 125 C, 1.89 V  ss, -40 C
=======================  ===============  ===============  ===============  =================  =========
lock band, vctrl (V)     6, 0.9984        2, 0.7370        11, 0.9607       11, 0.8784         3, 0.9738
lock wander (ps)         0.462 / 0.600    0.343 / 0.379    0.179 / 0.147    0.235 / 0.187      1.537
static phase error (ps)  11.263 / 11.293  7.689 / 7.660    7.560 / 7.585    7.313 / 7.295      3.894
spur (dBc)               -48.67 / -49.60  -52.42 / -51.28  -49.69 / -49.16  -49.32 / -49.35    -46.65
power (mW)               8.232 / 8.232    6.595 / 6.595    10.087 / 10.088  9.081 / 9.080      7.736
model error (%)          13.93 / 13.40    8.88 / 9.44      23.60 / 23.67    7.4 / 4.43         41.41
pump correction          0.995 / 0.988    1.009 / 1.010    1.004 / 1.005    1.018 / 1.000      0.957
start drift (ps)         0.103 / 0.140    0.492 / 3.906    0.076 / 0.108    0.469 / 0.567      0.698
first error (ps)         101.28           99.28            103.92           98.46              97.79
correction (ps)          86.42            39.75            112.20           50.13              131.64
CPU (min)                20.4 / 20.2      18.9 / 19.8      23.4 / 25.1      18.5 / 20.8        20.4
=======================  ===============  ===============  ===============  =================  =========

The first error and correction are the transistor run's, from 413d558 only. The new start moved the tuning
runs' readings by at most 0.015 % at typical, 0.03 % at slow, 0.04 % at the hot crossing and 0.05 % at the cold
one (the same decks rerun by hand with the old .ic), which moved each lock voltage by under 1 mV and the
transistor runs' start with it. The lock band stayed the same everywhere. By hand at fast, the new start's
band scan and bracket took 101.8 and 49.7 CPU seconds against 97.5 and 64.1 s with the old one, so the rise of
the bench's CPU at slow and fast is not the tuning runs'.

On 413d558 two rows missed. start_drift missed at slow (3.906 ps a cycle), because the twin's five periods
before the release began on the last one still settling from the band write, so the bench now waits eight
cycles after the write rather than six. Which periods fall there depends on fb's
phase from the operating point, which the 0.6 mV move of the lock voltage changed (failure note "Loop bench:
transistor cycles started while fb's period still moved"). At both crossings start_drift reads about the
scatter of the five periods (0.698 and 0.567 ps). model_agreement missed at the cold crossing (41.41 %), where
the first pumped cycle carries 2.8 times the charge of a pump that was on before, because the output cascode
gates had not settled 10 ns after pump_en rose (failure note "cp: bias kick when the pump is enabled"). It
also missed at fast (23.67 %), where the same kick doubled the first pumped cycle's charge.

With MOS capacitors on the pump's cascode bias (30fc11f) the first pumped cycle carries 1.3 to 3.7 % more charge than
a pump that was on before (hand deck of bias, pump and detector at typical, fast and the cold crossing). The
loop bench on 30fc11f, run by hand with `signoff sim` and its release wait at eight reference cycles in place of six,
gave a model error of 4.92 / 8.25 / 4.53 % at typical / slow / fast, a start drift of 0.198 / 0.448 / 0.326 ps
and a static phase error of 11.292 / 7.621 / 7.609 ps. At the cold crossing the model error fell from 41.41 to
9.19 %, and start_drift read 0.503 ps, still just over its 0.5 ps (failure note "cp: bias kick when the pump is
enabled").

On d772013, whose circuits and benches are those of the cold-crossing run above, the loop bench ran again by hand
at ff, 125 C, 1.89 V with `signoff sim` and nothing else on the machine (18.1 CPU minutes): lock band 11 at
0.8784 V, lock wander 0.184 ps, static phase error 7.382 ps, spur -51.51 dBc, 9.075 mW, model error 6.72 %,
pump correction 0.995 and start drift 0.086 ps, every loop row met. Its transistor run started 102.02 ps off
and was corrected by 50.09 ps. At the cold crossing the start drift (0.503 ps) is the only loop row still
missed.

On f199d5f, after the bias's start-up repair and with the loop bench's transistor pair at 12.5 ps, the model,
loop, quadrature and trim benches ran by hand at both crossings with `signoff sim` (the first three benches on
four to eight cores at a time, schematic):

=======================  ==========================================  ==========================================
bench                    ss, -40 C, 1.71 V                           ff, 125 C, 1.89 V
=======================  ==========================================  ==========================================
model                    bandwidth 3.378 to 3.856 MHz, peaking       bandwidth 2.377 to 2.639 MHz, peaking
                         0.32 dB, cold start 13.01 us, tracking      0.556 dB, cold start 11.07 us, tracking
                         17.94 ps, hold 7.256 %, reference loss      13.15 ps, hold 5.888 %, reference loss
                         232.4 ns, jitter 11.018 ps (over 10);       236 ns, jitter 10.312 ps (over 10);
                         16.2 CPU minutes                            16.1 CPU minutes
loop                     lock band 2 at 0.7351 V, lock wander        lock band 11 at 0.9055 V, lock wander
                         2.732 ps, static phase error 2.904 ps,      0.2 ps, static phase error 7.947 ps,
                         spur -53.61 dBc, 7.436 mW, model error      spur -59.24 dBc, 9.05 mW, model error
                         5.44 %, pump correction 0.98, start         5.31 %, pump correction 0.882, start
                         drift 0.052 ps; 31.3 CPU minutes            drift 0.027 ps; 30.6 CPU minutes
quadrature               nominal 0.275 ps, duty 51.83 to 51.88 %;    nominal 0.446 ps, duty 48.81 to 48.87 %;
                         29 samples ran, sample 5 stopped: its       30 samples 1.04 to 16.21 ps, seven over
                         cycles ran at 804.40 MHz, more than 0.5 %   12 ps, duty 47.68 to 49.95 %
                         from 800 MHz
trim                     16 samples 0.0723 to 0.0992 %; 14 stopped  every sample stopped: the gain runs' DAC
                         with two rising edges at N = 8, trim 0,     currents sat 0.037 steps from the
                         where three were needed                     sweep's, the bench's check of one draw
=======================  ==========================================  ==========================================

Every loop row is met at both crossings, and the start drift at the cold crossing, 0.503 ps at the 25 ps step,
reads 0.052 ps at 12.5 ps. The model bench meets every row there but the jitter estimate (an estimate from
simulated sensitivities and device noise). At the hot crossing seven of the same 30 draws
missed 12 ps on the former qbuf, and sample 5 at the cold crossing stopped on the bench's frequency check. On
the present qbuf, with the search's five steps, every one of the 30 draws gave a figure at both crossings, at
most 10.49 ps at ss, -40 C, 1.71 V and 9.88 ps at ff, 125 C, 1.89 V (quad bench by hand, schematic). The trim
bench at the hot crossing stopped on its own check, which was set at the typical corner; the cause is not
traced. At the cold crossing the trim bench's N = 8 gain runs last 7.6 ns, and the ring at band
8 and vmid ran there at a period of about 3.2 ns (sample 1), so 14 samples saw only two rising edges; the 16
that ran read a largest trim step of 0.0992 %, against the 0.1 % that the row holds at the typical corner.
The trim bench took 45.3 CPU minutes at the cold crossing and the quadrature bench 11.9 and 10.9.

Testbenches
-----------

Each block has a short testbench in benches/, run by signoff at every corner. The command benches share
their run, deck and setting code through model/sim.py, and none imports another.

The oscillator bench (model/vco.py, bench vco) runs the ring, bias and six qbufs with their output loads. The
band edges come from four staircase transients, one for each N (8 and 16) and vctrl (0.5 and 1.3 V), so the
control voltage never steps. Each starts from the operating point at band 0 and walks the bands in reflected
Gray order (0, 1, 3, 2, 6, 7, 5, 4, 12, ...), so every step switches exactly one unit of the bank. The first
band is read from 16 ns after the start. After a step that only switches units in we wait 6 ns. A unit
switched out starts with its plate at vss and settles only as its keeper charges it, so after such a step we
wait 8, 14 or 24 ns for units 0, 1 or 2 (unit 3 is never switched out in the walk). These are the times after
which steps that switched out units 0, 1 and 2 read within 0.05 % of their settled period at the slow corner,
N = 8 and 0.5 V, where the keepers are slowest (by hand). Each band is then read for 3.5 cycles
of a floor frequency, 0.8 of its typical frequency, with the period taken as linear in the band code between
the floors of bands 0 and 15. The time step is 20 ps everywhere. Against 10 ps it reads 0.02 to 0.08 % fast,
where 40 ps read up to 0.12 % off and 80 ps up to 0.4 % (operating points at N = 16, band 0, 1.3 V and N = 8,
bands 0 and 15, by hand at typical).

The trim step comes from the DAC current of every code at the operating point times the ring's gain between
codes 0 and 63, at band 8 and vctrl 0.9 V. The drift figure holds band, trim and vctrl = vmid and moves the
deck's own temperature to -40, 27 and 125 C, in the band nearest N x 50 MHz and the band either side of it,
because process spread between the corners moves the lock band. The three bands of one N are walked in one
transient at each temperature where the steps switch out no unit above unit 1; otherwise a band gets its own
start (bands 6, 7 and 8 at N = 8 and the typical corner run as 6 and 7, then 8 alone). K_vco spread comes
from band 8 at trim 32 at N = 8 and 16, as the local slope at 0.6, 0.9 and 1.2 V between two points 0.05 V
either side, at -40, 27 and 125 C at the corner's process and supply. The corner's own temperature shares its
deck with the trim codes, and the other two run in a deck each that moves its own temperature. The spread is
the largest deviation of these 18 slopes from their mean. Each of these points and each trim code runs from its own operating point, because after a step
of vctrl the ring takes about 10 ns to settle. The staircases, the DAC currents, the window levels, the trim
filter's step and the swing runs at -40 and 125 C need no other's result, so they go out together, and the
drift, K_vco and threshold runs follow once the staircases are in. The machine's ngspice slots bound how many
run at a time.

Before this layout the staircases stepped vctrl between 0.5 and 1.3 V in every segment and read it after
4 ns, when the ring had not settled (doc/failures/vco-staircase-settling.md). That bench cost 52 / 49 / 66 CPU
minutes at typical / slow / fast in the clean-clone sign-off run on e5b5112, and 23.9 at typical by hand on
4c96ef7, where it repeated the typical figures of the sign-off run on dc5d7ba. On 7aa62b7 it costs
16.7 / 14.8 / 21.6 CPU minutes by hand, one corner at a time with the other benches of the machine beside it.
The CPU time of a run depends on that load: the K_vco and trim deck, unchanged between two runs at typical,
took 64 and 82 CPU seconds with about six ngspice runs on the machine and 99 and 117 with eight or more. The
figures, before (sign-off run on dc5d7ba) and after (by hand on 7aa62b7), at typical / slow / fast:

=============  ================================  ================================
row            before                            after
=============  ================================  ================================
range_low      265.31 / 233.90 / 317.03 MHz      262.60 / 229.23 / 314.42 MHz
range_high     1124.43 / 986.75 / 1313.95 MHz    1121.39 / 981.19 / 1313.94 MHz
band_overlap   60.39 / 48.39 / 61.50 %           62.09 / 58.39 / 62.58 %
trim_lsb       0.0725 / 0.0612 / 0.0774 %        0.0724 / 0.0611 / 0.0775 %
trim_filter    12.081 / 15.763 / 9.207 us        12.081 / 15.763 / 9.207 us
drift          1.60 / 2.11 / 2.30 %              1.60 / 2.09 / 2.22 %
kvco_spread    12.81 / 16.40 / 10.26 %           12.81 / 16.40 / 10.26 %
swing_margin   87.6 / 91.0 / 69.8 %              87.6 / 91.0 / 69.9 %
=============  ================================  ================================

The band edges moved by the settling that the former staircases missed: the lowest frequency is 0.8 to 2.0 %
lower, and the smallest overlap rose, most at slow. There the former N = 16 staircase, run again by hand on
the same circuit, read band 0 at 0.5 V as 874.49 MHz right after the ring's start in band 8, where the walk
reads 855.66 MHz, and so gave bands 0 and 1 the 48.39 % overlap. In the walk that pair reads 61.9 %, and the
smallest overlap is 58.39 % between bands 3 and 4 at N = 16. The swing runs at 40 ps moved the fast corner's
margin by 0.1 %.

The drift moved by at most 0.08 % in any band. The largest move is at fast, N = 16, band 12, which is reached
in its walk by a step that switches unit 1 out: 2.30 % from its own operating point (dc5d7ba), 2.27 % with
10 ns of settling (9ba3d48) and 2.22 % with 14 ns (7aa62b7). A band step in the drift walk may therefore
settle differently at -40 and 125 C, which is not traced. Giving every drift band its own operating point
again would remove the question for about a CPU minute a corner, since a walk saves at most 10 ns of
each walked band's run.

At fast the bench printed 21.6 CPU minutes, over the 20 aimed at. Of these the 64 operating points of the
trim DAC took 2.5 minutes, because at -40 C every code's operating point needs dynamic gmin stepping (0.4
minutes at typical).

The staircases and trim runs also keep p0 and n0, and the swing margin compares the ring's smallest
differential swing (peak to peak of p0 - n0) with the smallest swing at which a qbuf still switches. Two
settings with the lowest ring current are run again at -40 and 125 C at the corner's process and supply, N = 8
at trim 0 and vctrl 0.5 V in bands 0 and 15. At each temperature a threshold deck drives one qbuf and its
clkbuf_8 load with a trapezoid about the common mode and at the frequency of that temperature's smallest
swing. The drive steps down from 2 V to 50 mV in steps of 10 %, and the threshold is the smallest amplitude
down to which clk0 makes one full cycle per input cycle. swing_margin_pct is 100 x (ring swing / threshold - 1),
worst over every setting. A segment whose clk0 is silent reads 0 Hz and is named in a comment line rather
than ending the run. It sets the margin to -100 %, and a figure that would rest on it is left out, so its
row fails.

The trim bench (model/trim.py, bench trim) measures the DAC and the ring in two decks that share one draw of
mismatch, because the bias and the ring come first in both. The first is the oscillator deck without the six
qbufs and the loads, with p0 and n0 held through 10 ohm where the transient's .ic starts them. It sets vctrl to
the sample's vmid and sweeps the trim code in Gray order at N = 8 and 16 in a dc analysis with the filter in
circuit. The second runs the whole deck at band 8 with trim_load high at codes 0, 32 and 63, for 7.6 ns at N = 8
(40 ps steps) and 4.2 ns at N = 16 (25 ps steps). The frequency comes from the zero crossings of p0 - n0 over the
first two periods after the .ic start, the same in every run. The ring's tail is still settling then, so this
reads the step a few percent above the settled one (doc/failures/trim-bench-cost.md). The bench fails if a gain
run's starting DAC current differs from the sweep's by more than 0.01 of a mean step. Every code's frequency
follows from its current through the quadratic that meets the gain points, and trim_lsb_pct is the largest
one-code step in percent of the lower code's frequency. It runs as 30 mismatch samples. By hand at the typical
corner the 30 samples took 14.4 CPU minutes, against 19.0 with the earlier 11 and 9 ns runs over later periods, and every sample's
figure moved by -2.7 to +1.0 %. The sign-off run on dc5d7ba took about 2 CPU minutes a sample. The two DAC
sweeps are about 40 % of a sample, and the N = 16 sweep takes twice the Newton iterations of the N = 8 one.

The quadrature bench (model/quad.py, bench quad) sets bias, ring and the six qbufs, each phase loaded by
50 fF of wire on its clock net and a clkbuf_8, to 800 MHz at N = 16. The search and the measurement share one ngspice run, so a mismatch
sample keeps its draws. Bands 0 and 15 at vmid (40 ps steps) give the band nearest 800 MHz. One transient at
12.5 ps steps then runs that band from vmid, starting the ring from a small kick in its own mode around mid
swing so that the band plates start near their running level. The transient is paused at 7 ns, and again
4.9 ns after each step of vctrl, to read the first clk0 period after 3.7 ns (or 2 ns after the step). While
that period is more than 0.2 % from 800 MHz, vctrl takes a Newton step, at most five times, with a slope of
150 MHz/V until a step of more than 50 mV gives a secant. The same transient then runs 7 more cycles from
2.5 ns after the last step (7.5 ns after the start at the earliest). Over the whole clk0 cycles of that
stretch (at least 5) the bench gives the worst deviation of the four rising-edge spacings from a quarter
cycle and the lowest and highest duty cycle of the four phases. A stretch more than 0.5 % from 800 MHz
fails the bench. The 12.5 ps step stays, because larger ones beat against the period
(doc/failures/quad-bench-cost.md). By hand at the typical corner the 30 samples and nominal devices took 8.0 CPU minutes, against 15.4 with twelve cycles just before. The sign-off run on dc5d7ba
took 37 CPU minutes over all 33 runs. Every figure moved by at most 0.11 ps and 0.01 % of duty.

The start-up bench (model/startup.py, bench startup) starts bias, ring, the qbufs with their loads, div2 and
divn from rest with no initial condition. It does this once by a 1 us supply ramp from 0 V and once by
releasing standby after an operating point taken with standby high, at N = 8 and 16 and bands 0 and 15.
vctrl is held at half the supply through 1 kohm, as ctrl holds it at vmid through reset, and the static logic
levels come from kit tie cells on the supply. A run's start time runs from the supply reaching 90 % (or
standby falling) to the later of two points. The first is the rising crossing of p0 - n0 from which every
ring cycle swings at least 90 % of the final swing (the median of the last 16 cycles, at least 0.5 V). The
second is the fb edge from which every fb period stays within 1 % of the final one (the median of the last
four), over which the ring must give N crossings a period, one more or fewer in all. A ring or fb that has
been still for two of its final periods at the end has no start, so a ring that latches is never read as
started. The fb period is the loop's own measure of the ring frequency and averages N cycles, so we no
longer judge single ring periods.

ngspice runs each transient in pipe mode. The bench judges the waveform every 25 ns of simulated time after
the reference point and ends a run once its start is followed by eight fb periods. A run that gets there
has no fixed length. A ring that has not started by 1080 ns after its reference point reads the run's
length, which fails the row. The step bound is 500 ps, and the truncation error sets the steps while the
ring runs. The eight runs go out together, and each waits for one of the machine's ngspice slots. The
bench's cost and the trials behind it are in the failure note "Start-up bench: 107 CPU minutes a corner
once the ring runs early".

The ring's judgement ends eight fb periods after the start, so it cannot see a bias current that still creeps
by a few per cent over microseconds, which can steer the band search (doc/failures/startup-bench-creep.md).
The bench therefore also runs the bias alone from rest, by the same supply ramp and standby release at N = 8
and 16, with the ring's diodes and the gates of its tail and V2I mirrors on iring and itrim. It reads the
mirrored tail current for 3 us after the reference point and prints bias_settle_ns, the last time that current
is more than 1 % off its mean over the last 100 ns. The row bias_settle of the project's own holds it to the
sequencer's wait of 1000 ns. These four runs use gear integration and cost about half a CPU minute a corner.

The start times below come from the bench run by hand with `signoff sim` on the circuits of 0b7887d, one corner at a time and
each crossing with `--at temp`, on the schematic. No run latched, and every ring run started.

========================  =========  =========  =========  ================  ================
run                       typical    slow       fast       ss, -40 C, 1.71   ff, 125 C, 1.89
========================  =========  =========  =========  ================  ================
ramp, N = 8, band 0       549.7 ns   587.6 ns   479.2 ns   959.8 ns          260.2 ns
ramp, N = 8, band 15      534.6 ns   605.9 ns   476.9 ns   951.3 ns          258.6 ns
ramp, N = 16, band 0      419.2 ns   441.2 ns   435.2 ns   810.9 ns          210.2 ns
ramp, N = 16, band 15     421.5 ns   367.8 ns   403.7 ns   833.5 ns          292.5 ns
standby, N = 8, band 0    549.1 ns   501.5 ns   470.9 ns   747.5 ns          892.7 ns
standby, N = 8, band 15   560.9 ns   701.1 ns   474.3 ns   770.4 ns          874.9 ns
standby, N = 16, band 0   427.9 ns   467.4 ns   469.7 ns   664.1 ns          872.5 ns
standby, N = 16, band 15  432.1 ns   453.6 ns   392.4 ns   664.0 ns          859.3 ns
start_ns                  560.9 ns   701.1 ns   479.2 ns   959.8 ns          892.7 ns
bias, ramp, N = 8         572.5 ns   624.5 ns   486.5 ns   975.5 ns          417.5 ns
bias, ramp, N = 16        435.5 ns   547.5 ns   476.5 ns   855.5 ns          297.5 ns
bias, standby, N = 8      586.6 ns   722.4 ns   480.0 ns   770.1 ns          888.8 ns
bias, standby, N = 16     443.7 ns   640.4 ns   473.7 ns   677.5 ns          950.2 ns
bias_settle_ns            586.6 ns   722.4 ns   486.5 ns   975.5 ns          950.2 ns
CPU, ring runs            22.8 min   22.1 min   38.7 min   28.3 min          47.2 min
========================  =========  =========  =========  ================  ================

The bias rows ran alone through the bench's own code with each corner's header, outside `signoff sim`. On the
bias before its repair (d7d9ac1) the ring runs read 969.4 / 1085.0 / 997.2 ns in the clean-clone run, and the
cold crossing stayed latched until 1.3 to 1.6 us after the ramp. The bias runs read 1109.9 / 1316.0 / 1518.5 ns,
2366.5 ns at the cold crossing and 912.1 ns at the hot one. The hot crossing's standby release has the least
margin now, because the falling reference still overshoots there (doc/failures/bias-reference-overshoot-hot.md).
The cold crossing's ramp is slow because the falling reference cannot start until the supply is nearly up.

The window comparator's testbench (benches/wincmp.sp) takes vhi and vlo from the bias's ladder at N = 16
and code 32, and clocks the comparator from a 50 ohm reference with 100 ps edges through refbuf and the kit
inverter, as in the top. vctrl sits behind the loop filter's R1 and C2, with C1's plate driven by the source,
because on the scale of a clock cycle C1 is a voltage source. The source holds vctrl at vhi and mid-window for
the kickback, steps it across both levels for five decisions, and then runs a triangle from 100 mV below vlo
to 100 mV above vhi and back, at 2 mV a clock cycle within 20 mV of either level. A trip point is taken half a
step back from the first decision that changes. Near balance the latch's decisions at a 0.5 ns step were
wrong by up to 4 mV at 125 C with the default trtol, and right with trtol = 1, which gives the figures of a
0.1 ns step at half the cost. A run costs about 2.5 CPU minutes, most of it in the bias.

The bias testbench (benches/bias.sp, no row) gives the restart from standby with the pump and trim currents
included: 0.67 / 0.86 / 0.52 us at N = 8 and 0.50 / 0.69 / 0.49 us at N = 16 at typical / slow / fast, 0.83 and
0.72 us at ss, -40 C, 1.71 V and 0.97 and 0.95 us at ff, 125 C, 1.89 V (`signoff sim` by hand on the bias of
0b7887d). The trim current is the last to
settle at slow, and it is a fortieth of the ring's. The testbench reads 42.8 nA of standby supply at typical,
against 19.5 nA before, 0.3 to 0.5 us after standby rises, while an operating point of a bias deck in standby gives 6.7 nA at
typical, 0.35 nA more than before, so the reading is again the tail of the turn-off (doc/failures/bias-standby-current.md).

The logic bench (model/logic.py, bench logic) compiles tests/logic/ctrl_tb.sv and tests/logic/reset_tb.sv in
Icarus. The first closes ctrl's loops around a behavioural model of the analog loop in SystemVerilog and
counts failed checks over every case of the control logic, including a target outside the bank. The second
holds rst_n low under fixed, random and unknown inputs and counts every output bit that is X or Z. Like the
other command benches it prints cpu_min, the CPU minutes of every process it waited for (Icarus compiles
and runs here, about 3 CPU seconds in all).

The model bench (bench model, run as python3 -m model.fit) measures every block at the corner and fits the
behavioural loop to it. Each of its runs has a file of its own: model/tuning.py for the band table, the tuning
curve, the reach and the hold margin, model/detector.py for the detector and pump gain, model/loop_filter.py for
R, C1 and C2, model/behavioural.py for the fitted deck, model/phase_step.py for the phase step, and
model/cold_start.py for the cold start and tracking with ctrl. model/fit.py starts the runs and prints the figures.

For each N it walks bands 0, 1, 3, 7 and 15 at vmid from band 0, so that every step only switches band
units in (a unit switched off takes 30 to 45 ns to settle), runs bands 8 and 12 each from its own operating
point, and fits the seven periods as a base plus a sum S of one term per band bit plus a term in S squared.
The period grows a little less than the capacitance switched in (the S squared term is about -8 % of S with
the whole bank in at the fast corner and N = 8), and a sum of bit terms alone missed band 12 there by 1.03 %
once the qbuf's wider input pair loaded the ring. Each of these runs is read from 16 ns after the ring's
start, and each walked band is read for 3.5 cycles of a floor under its own frequency rather than under the
slowest band's. It then runs the band nearest N x 50 MHz at vmid and
vmid +-0.2 V, each point from its own operating point, checks that the table meets the vmid point within 1 %,
and takes the trim step as the top trim code against that point. The same run measures the band's reach, at
vctrl 0.5 V with trim code 0 and at 1.3 V with code 63. The three curve points, the top trim code and the two
reach points run as six transients of one ngspice run, the first four read over the same window. A quadratic through the three
points gives the lock voltage and the local K_vco there. The cold start's search may keep a neighbour of that
band (band 6 where the nearest is 7 at N = 12 at the typical corner), and the loop gain is taken in the band
it keeps, so a kept band that differs gets a run of its own with the same six points. The hold figure is
the smaller margin each way between N x 50 MHz and the kept band's reach, worst over N. The pump's currents come
from operating points with vctrl at the lock voltage, and the detector and pump's gain near zero phase from
the charge per cycle at fb offsets of +-40 ps after two settling cycles at zero, in a run whose 5 ps step holds only from 0.5 ns before to
2 ns after each cycle's edges. The loop takes no other point of the detector's curve, so the bench runs none. R, C1 and C2 are fitted to the lpf cell's impedance. The
behavioural deck (model/loop_behavioural.sp with the OpenVAF ring of model/ring.va) takes these numbers, and
model/transfer.py writes the loop's transfer functions from the same ones. The deck's phase-step response is
compared with the transfer function read half a reference cycle later, because the detector delivers each
cycle's charge at the start of the cycle. Cold start runs from reset with ctrl in d_cosim and vctrl, vc1 and
the trim filter at 0 V for 22 us, and ends when the phase stays within 20 ps of its final value, taken over
the last 5 us. A loop that has not settled by then (a weak pump, say) gives the run's length after reset as
its cold start and cold_settled = 0, and its bandwidth and peaking come from the nearest band's fit, so the
rows fail on figures rather than on a missing one. At N = 16 the reference then stops, a quarter cycle after
the last edge of the settled tail, where it is low, and the run goes on for 600 ns. Row reference_loss, of
the project's own, takes the time from the last reference edge to the latest of lock falling, pump_en
falling and error rising, at most 400 ns (20 reference cycles). With the reference stopped the detector
holds dn, so the pump pulls vctrl down by I_cp R at once and towards the rail until the watchdog stops it.
The model's pump therefore stops at the rails: each current falls to zero over the last 0.2 V before its
rail, an estimate of the output cascode's saturation voltage. Lock, the pump and error moved 241.3 / 227.6 / 244.4 ns after the last reference edge
at typical / slow / fast, and vctrl fell to 0.092 / 0.065 / 0.086 V (model bench by hand on b0e6230).
The tracking run
locks with the ring as fitted, moves the lock point just inside the window edge from 16 to 20 us, then
ramps the ring by one trim step every 22 us from 26 us for six steps, and the trim must follow at least five. It gives the largest phase excursion.

The bench's cost was timed run by run with signoff sim by hand, one corner at a time, on a machine shared
with other benches. On 4c96ef7 it took 19.2 CPU minutes at the typical corner: the tuning runs 12.3 (the
curve and reach points 7.7, the band walks 3.4, the band 8 points 1.3), the tracking run 2.2, the cold starts 1.7,
the detector gain 1.1 and the noise budget 1.0. At the fast corner it took 18.8. The clean-clone sign-off run on
dc5d7ba had given 35, 29 and 49 minutes at typical, slow and fast, on a busier machine. With the detector gain
at +-40 ps alone, the walk's reads per band and the 22 us cold starts, it took 12.6, 14.9 and 18.6 minutes at
typical, slow and fast. The CPU that a run reports moves with the machine's load by up to a third (the same
curve run at N = 8 took 88, 57 and 47 s within an hour), so most of the drop at typical is load. Measured by
the runs that changed, the changes save about 1.2 minutes at typical, so at a sign-off run's load the bench
would still take about twice its share of 15 minutes (failure note "Model bench: over its CPU share a corner"). The
curve and reach points, each a ring start of its own, and the tracking run are most of what is left.

With the same code, every row figure at typical was the same as on 4c96ef7. At the fast corner the walk's
shorter reads moved the band table at N = 12 by up to 0.04 % (band 11 from 612.80 to 612.66 MHz at vmid),
and the cold start's search kept band 11, the nearest, where it had kept band 12. The loop's figures at N = 12
come from the kept band, so bw_min_mhz went from 3.122 to 3.213 (N = 12 now gives the widest loop at 3.414 MHz),
peaking_db from 0.480 to 0.469 and hold_pct from 8.608 to 8.797 % (now N = 16). Either band meets every row,
but a table change of a few hundredths of a percent decides between them, so the kept band at N = 12 at the
fast corner is a boundary case of the search.

With the pump's output mirror at 5 of its 25 fingers (a trial patch, not kept, because the doubled mirror
below is the fault entry that the sign-off runs), the bench by hand at the typical corner printed every figure: bandwidth 0.654 to 0.702 MHz, peaking 1.414 dB,
jitter 33.9 ps (estimate), cold start 12.29 us with every N settled, hold 7.264 % and a tracking excursion of
10.60 ps. So that fault fails rows bandwidth_low, peaking and jitter, while the cold start, set mostly by the
band search, still meets its row. At the slow corner the tracking excursion read 20.09 ps
against 20.81 ps in the sign-off run on dc5d7ba, and the cold start 13.45 us against 13.47 us. The old code
was not run by hand at slow, so that change was not traced.

The loop bench (model/loop.py, bench loop) first finds the band nearest 800 MHz at vmid with the oscillator
deck, and the control voltage that gives 800 MHz in it. These tuning runs start with all eight ring outputs
held by .ic where a running ring has them just after stage 0 switched, so the operating point only has to
solve the bias, and a run fails if ngspice found its operating point only through its transient op, which
leaves the bias's 10 and 18 us filters unsettled (failure note "Loop bench: no edge at the cold crossing").
The whole transistor loop would take over an hour of
CPU a corner to settle (the runs of the first loops), so, as the specification allows, two runs from the same
start stand in for it, side by side:

- the settling run: the ring and dividers are behavioural (the OpenVAF ring of model/ring.va through 800 MHz at
  the lock voltage, with the gain and curvature that a quadratic through the five tuning points of the lock
  band gives, and a divide-by-16 in XSPICE that drives fb through a copy of divn's output driver), and the
  reference buffer, detector, pump, filter, bias and window comparator are the transistor cells, wired as in
  the top. It runs 1 us after the pump is released and gives lock_wander_ps and static_phase_error_ps over
  its last 10 reference cycles.
- the transistor run: the whole analog top on transistors for 10 reference cycles after the release, next to
  a twin in which the pump stays off. The bench fails unless every fb cycle holds 16 ring cycles, and it
  gives pump_correction_ratio, ref_spur_dbc and power_mw over those cycles, while the loop still corrects
  its start.

ctrl runs in d_cosim in both, and its outputs reach the analog blocks through kit buffers. Its library is
built with Verilator's --x-initial-edge, so the asynchronous reset acts at time 0 and every output holds its
reset value from the first instant. After the reset synchroniser the bench writes CONTROL (search off, band
and trim forced, tracking on), BAND and WAIT = 6 through the register port, so ctrl loads the forced codes
and releases the pump on the twelfth reference edge, which the register writes fix (every run fails if ctrl
pumps on another). Each run starts from C1 and C2 preset 1 mV below the lock voltage by .ic, so ctrl's preset
outputs are left open.

The wait lets the band plates that the band write switches settle before the step. We start the transistor
cycles only once fb's period is steady, and the twin shows whether it is. The twin is the same deck with the
pump's enable driven low by a bench source in place of ctrl's buffer, so ctrl's release and its trim_load
edge are as in the pumped run. A line through the twin's last five fb periods before the release must move
by at most 0.5 ps a cycle. Its slope is printed as start_slope_ps and its magnitude as start_drift_ps, which
row start_drift (a row of the project's own) judges, so a start that is not steady fails that row at its
corner while the other figures are still measured. A line is used because a settled fb
period still reads about 1 ps up and down from one cycle to the next (doc/failures/loop-start-drift.md). The
twin and the pumped run take a 12.5 ps step, because at 25 ps the fast corner's single periods scattered by
up to 6 ps and the line through five of them read 0.76 ps a cycle on a twin that was steady within 1 ps
(doc/failures/loop-start-drift-step.md).

The twin also places the pumped run. From its last unpumped reference edge on, the pumped run's reference is
moved by less than half a cycle either way (reference_shift_ns), so that its first pumped edge leads one of
the twin's fb edges by 100 ps. ctrl counts its wait in reference edges, so the band write and the plates'
settling stay where they were, and the two decks differ only from that edge on. The pumped run must start 75
to 125 ps late and within 10 ps of the twin (twin_start_offset_ps). The pump's share of the correction is
the pumped run's move towards zero over the ten cycles less the twin's move over the same reference edges.
The twin carries the plates' tail and the ring's step when trim_load falls at the release (at typical its
fb period grows from 20004.9 to about 20012 ps there). pump_correction_ratio divides that share by the model's correction over the same cycles,
taken the same way against a ring left at the twin's mean period. The design gives about 1, a dead pump
about 0 and a reversed pump a negative figure, and the row of the project's own asks for at least 0.5.

The behavioural model starts from the pumped run's first error, with its ring at the twin's mean fb period
over the ten cycles. model_error_pct is the largest gap between the model and the pumped run over those
cycles, as a share of the first error. Its detector and pump are the line fitted to their measured charge
over the step's span: beside the two runs, a run of the detector, pump and bias with vctrl at the lock
voltage steps fb from 75 ps early to 150 ps late by 25 ps, and the line through the charge between the
step's start and the phase of zero charge, 25 ps wider each way, gives the model's gain and its zero
(doc/failures/loop-model-detector.md). The behavioural ring keeps one band, so one pre-run places the
settling run within 75 to 125 ps. A pre-run's error is the one that fb would have had with the pump still
off (its last two edges before the release carried on at their spacing). The loop and detector decks use
ngspice's KLU solver, and LOOP_JOBS (default 3) sets how many of the bench's simulations run at a time
(doc/failures/loop-run-time.md). The other transistor decks keep a 25 ps bound on the time step, because at
50 ps the ring ran about 0.3 % slow (doc/failures/loop-time-step.md).

`make -j3 loop-whole` runs bench loop_whole, the whole transistor loop for 1 us after the release from the
same kind of start, at the three corners into build/loop_whole/CORNER, outside CI. On d772013 (the wait of
eight cycles, the pump's cascode decoupling) we ran it with `make -j3 loop-whole`, the three corners side by
side and nothing else on the machine:

=======  ===========  ===========  ==================  ==========  =========  ========
corner   first error  lock wander  static phase error  spur        power      CPU
=======  ===========  ===========  ==================  ==========  =========  ========
typical  100.28 ps    3.107 ps     0.438 ps            -65.22 dBc  8.220 mW   15.8 min
slow     99.31 ps     4.015 ps     32.299 ps           -56.34 dBc  6.588 mW   14.6 min
fast     101.03 ps    4.596 ps     10.914 ps           -74.20 dBc  10.076 mW  20.2 min
=======  ===========  ===========  ==================  ==========  =========  ========

Its phase error every fourth cycle from the first pumped edge, read from the same waveforms, was 100.3, 38.6,
17.5, 14.1, 12.7, 10.9, 8.3, 3.3, 3.3, 2.3, 1.1, -0.3 and -1.7 ps at typical; 99.3, 83.4, 63.8, 57.6, 54.7,
50.5, 44.4, 40.2, 38.2, 36.0, 34.3, 32.5 and 30.7 ps at slow; and 101.0, 25.8, -0.5, -7.7, -11.7, -10.5, -10.6,
-9.5, -7.1, -10.6, -8.8, -9.5 and -9.5 ps at fast. At slow it still falls by about 0.45 ps a cycle at the end
of the microsecond, so its static phase error is not the settled one; at fast it has settled near -10 ps. The
settling run of the loop bench, whose ring cannot drift, gave 11.292 / 7.621 / 7.609 ps of static phase error
and 0.405 / 0.296 / 0.162 ps of lock wander in the clean-clone runs of .ci/run on 50b4508 and d772013, the same design.
Lock wander is the peak-to-peak of the last ten errors, so at slow the whole loop's 4.015 ps is mostly the
4.5 ps that its error still falls over those cycles.

The first run, by hand on
8791957, whose start was still the earlier one (wait of four cycles, the reference placed by two pre-runs),
with the three corners side by side. It cost far less than the hour a corner we had expected:

=======  ===========  ===========  ==================  ==========  =========  ========
corner   first error  lock wander  static phase error  spur        power      CPU
=======  ===========  ===========  ==================  ==========  =========  ========
typical  102.85 ps    2.147 ps     2.004 ps            -62.37 dBc  8.220 mW   21.7 min
slow     98.72 ps     5.096 ps     27.947 ps           -57.87 dBc  6.588 mW   24.0 min
fast     97.91 ps     4.255 ps     10.946 ps           -72.86 dBc  10.076 mW  32.1 min
=======  ===========  ===========  ==================  ==========  =========  ========

At slow the phase error still falls by about 0.5 ps a cycle at the end of the microsecond (27.5 ps at the
last but four cycles, 25.0 ps at the last), so its static phase error is not yet the settled one, and at
typical it is still coming down towards zero. The settling run, whose ring cannot drift, gave static phase
errors of 11.263 / 7.689 / 7.560 ps and lock wander of 0.462 / 0.343 / 0.179 ps at typical / slow / fast in
the loop bench runs below.

The loop bench ran by hand on c7fa8b0 with `signoff sim`, one corner after the other. Its transistor cycles
gave the figures below (ps over the ten cycles, the shares counted towards zero). The spur read -48.67 /
-52.42 / -49.69 dBc and the power 8.232 / 6.595 / 10.087 mW. The old bench took 47.1 / 44.2 / 55.9 CPU
minutes in the clean-clone run of .ci/run on dc5d7ba, without a twin. The start drift at slow (0.492 ps a
cycle) sat just inside its 0.5 ps bound, and the model error at fast, 23.60 %, was over its 20 %. Both came
from the start: the wait of six cycles let the five periods take in the band plates' last step, and the
pump's cascode bias kicked in the first pumped cycle. The bench now waits eight cycles and the pump's cascode
bias is decoupled (Crossings, above).

=======  ===========  ===========  ============  ============  =========  =====  ===========  ========
corner   start drift  first error  twin's drift  pump's share  model's    ratio  model error  CPU
=======  ===========  ===========  ============  ============  =========  =====  ===========  ========
typical  0.103 ps     100.68 ps    122.26 ps     204.72 ps     205.76 ps  0.995  13.93 %      25.5 min
slow     0.492 ps     98.88 ps     223.25 ps     271.05 ps     268.74 ps  1.009  8.88 %       21.3 min
fast     -0.076 ps    100.11 ps    50.74 ps      159.39 ps     158.70 ps  1.004  23.60 %      29.6 min
=======  ===========  ===========  ============  ============  =========  =====  ===========  ========

Sign-off run
------------

signoff runs one bench at a time on each core (-j set to the core count), and every ngspice run that a bench
starts takes one of a machine-wide pool of slots, one a core (lock files under /tmp, model/sim.py), so the
benches' own parallel runs never put more simulations on the machine than it has cores. Each bench prints
cpu_min, the CPU minutes of every process it waited for.

The clean-clone run of .ci/run on 3bf4b24, with the oscillator bench's supply pushing and five faults, ended its
rows in 1887 s with 29 of 34 items passed and every failure listed in signoff/pending, and caught the five
faults in 782 s, 45.0 minutes in all with nothing else on the machine. Its benches printed:

=========================  =======  ======  ======  =======
bench                      typical  slow    fast    total
=========================  =======  ======  ======  =======
vco                        15.0     14.3    18.2    47.5
loop (with its twin)       21.9     20.9    23.3    66.1
model                      10.5     10.0    13.5    34.0
startup (with bias runs)   20.3     17.8    30.5    68.6
quad (33 runs)                                      7.2
trim (30 samples)                                   9.1
logic                                               0.0
fault pump_double_mirror   10.9     10.4    14.2    35.5
fault trim_legs_swapped                             9.2
three logic faults                                  0.2
all                                                 277.4
=========================  =======  ======  ======  =======

Every row's figure equals that of the clean-clone run on 6832f04, which printed 320.5 CPU minutes in 48.2
minutes without the supply pushing (about 0.9 CPU minutes a corner, by hand) and the two newer logic faults.
The loop bench's pair at 12.5 ps costs 5 to 9 CPU minutes a corner more than on d772013, and the start-up
bench about 17 less in all. On two cores the run would take at least 140 minutes, over the 120 minutes in
which CI must land, so ci_time stays open in signoff/pending.

The clean-clone run of .ci/run on d772013, with
nothing else on the machine, ended SIGNOFF OPEN in 49.7 minutes on eight cores (40 minutes for the rows, 9 for
the faults), with every fault caught. Its benches printed:

========================  =======  ======  ======  =======
bench                     typical  slow    fast    total
========================  =======  ======  ======  =======
vco                       13.7     13.3    15.6    42.6
loop (with its twin)      18.3     18.0    21.6    57.9
model                     11.4     10.3    14.9    36.6
startup                   26.6     23.4    47.9    97.9
quad (33 runs)                                     7.6
trim (30 samples)                                  9.3
logic                                              0.0
fault pump_double_mirror  12.1     10.9    14.4    37.4
fault trim_legs_swapped                            10.5
fault logic_lock_count                             0.0
all                                                299.8
========================  =======  ======  ======  =======

Every row's figure equals that of the clean-clone run on 50b4508, whose circuits and benches are the same.
That run took 65.5 minutes and 416.6 CPU minutes, and its vco bench printed 22.5 / 22.7 / 27.8 CPU minutes
for the same decks, so the CPU time of a deck moves by a third with the machine's state. The run on 31272ed
took 51 minutes and 347.7 CPU minutes. Within the 400 CPU minutes that the run may take, on two cores the
run on d772013 would still take about two and a half hours, over the 120 minutes in which CI must land, so
the budget stays open in signoff/pending. The start-up bench was a third of it, because its runs then held a
running ring for 700 to 960 ns while the bias settled, and after the bias's start-up repair it printed 68.6
CPU minutes in the run on 3bf4b24.

Noise budget
------------

ngspice has no periodic noise analysis and the kit's devices are silent in a transient, so the jitter
figure is an estimate from simulated sensitivities and device noise. model/noise.py makes it, and the model
bench calls it at each corner with its fitted loop. We treat the ring's own devices apart from everything
else. One transient of the ring and its six qbufs, at the band and control voltage that give 800 MHz and
with the bias replaced by sinks at its operating currents, carries 20 triangular kicks of 5 fC into p0,
five cycles apart and spread over the cycle. Around each kick, the settled edges of p0 - n0 are fitted
with a slow drift and a delay step at the kick, which gives the phase shift per unit charge (the ISF, in
rad/C) against the phase of the kick. From one settled cycle of the same run we take 24 sets of node voltages, hold the eight ring
nodes and the ring supply at each set, and run .noise on the current into p0 to p3, device by device. For
p_k the ISF is read k/8 of a cycle earlier, and the n side counts as a copy of the p side. White noise adds
as the cycle mean of ISF^2 S, and each device's flicker as the square of the cycle mean of ISF sqrt(S), so
a pull-up that conducts while the ISF is positive does not cancel a pull-down that conducts while it is
negative. The sum is frequency noise, and dividing it by (2 pi f)^2 gives the free-running L(f).

The other sources come from .noise at the operating point. The tail current into the ring supply (bias,
V2I and tail mirrors, with the supply held at its mean level) becomes frequency noise through the ring's
gain in Hz/A, which the same transient measures with a 20 uA step of supply current after the last kick.
The pump is run with up and dn both on, as during the detector's reset pulse, and its noise is scaled by
the duty (reset width times 50 MHz) for the white part and by the square of the duty for flicker. The
filter resistor's short-circuit noise reaches vctrl through R and C1 in series. For the reference path we
freeze the receiver's two stages and the detector's input inverter at their crossings, and an edge moves
by the noise charge collected on its way to vdd/2, divided by the node capacitance times the slew rate.
Each source goes through the loop's transfer function, and the output phase noise is integrated from
10 kHz to 100 MHz at 800 MHz. The dividers, the rest of the detector and the output buffers are not in the
budget yet.

Circuit faults
--------------

A circuit fault is a slip planted in a copy of the schematic by a patch under tests/faults/, and the row that
its fault entry names must fail at every corner of the sign-off run. On the trim DAC (trim_legs_swapped) legs
1 and 2 take each other's switch gate, so the step from code 1 to 2 is three units and the trim bench's
trim_lsb_matched row fails.

On the pump (pump_double_mirror) the bias's output mirror for ipump has 50 fingers instead of 25, as if it had
been sized for 5 x N uA. Every copy in the pump follows ipump, so I_cp doubles at every N and the crossover
with it. The over-damped loop's -3 dB bandwidth grows a little faster than I_cp, and bandwidth_high fails:

=======  ==================  ==============================  =================================================
corner   I_cp at N = 16      bandwidth over N                model bench by hand with the patch applied
=======  ==================  ==============================  =================================================
typical  84.1 uA             6.42 to 7.21 MHz                on 4c96ef7, 21.8 CPU minutes
slow     69.4 uA             6.49 to 7.09 MHz                on a7cc66f, 16.3 CPU minutes
fast     101.0 uA            6.65 to 7.14 MHz                on a7cc66f, 20.3 CPU minutes
=======  ==================  ==============================  =================================================

The design gives 2.99 to 3.33 / 3.08 to 3.39 / 3.12 to 3.33 MHz at typical / slow / fast (clean-clone
run of .ci/run on dc5d7ba, the same circuit). With the fault every other row of the model bench that the design meets stays met
in those runs:

=======  ========  ==========  =============  =======  ===============
corner   peaking   cold start  tracking step  hold     jitter estimate
=======  ========  ==========  =============  =======  ===============
typical  0.230 dB  11.41 us    1.11 ps        7.264 %  7.09 ps
slow     0.188 dB  12.55 us    10.56 ps       6.38 %   7.42 ps
fast     0.273 dB  10.33 us    7.32 ps        8.608 %  6.55 ps
=======  ========  ==========  =============  =======  ===============

The jitter estimate (from simulated sensitivities and device noise) falls from the design's 10.78 / 10.64 /
10.28 ps, because the wider loop takes out more of the bias path's flicker noise.

The pump at half its current (pump_half_mirror, 12 of the 25 fingers) stays under tests/faults/ without an
entry, because it moves no model row that the design meets. At the typical corner it gave I_cp = 20.4 uA at
N = 16, a bandwidth of 1.43 to 1.56 MHz, peaking 0.721 dB, cold start 12.67 us, tracking step 4.40 ps and hold
7.264 % (model bench by hand on a7cc66f with that patch applied, 12.9 CPU minutes). Only the jitter estimate
rose, to 17.72 ps, and that row is not met on the design either. With 5 of the 25 fingers the linear model,
fed that run's fit with I_cp scaled by 5/12, gives 0.65 to 0.70 MHz and peaking of 1.33 to 1.43 dB, but the
bench was not run on it. Its cold start would then have to settle within the bench's 30 us run before any
bandwidth is printed, because the loop is fitted in the band that the cold start keeps.

Three logic faults are planted in the RTL the same way, and the logic bench must fail with each.
logic_lock_count_cleared starts the running fb-minus-reference count from zero at every lock window, so a
steady 1 % error never drops lock. logic_forced_retry_spent lets the forced band's first lock window return
to the bias wait only when the retry is already spent, so a late ring raises error at once.
logic_mode_mask_short leaves a lost reference out of error only while bypass or standby is set, so error
shows again between the end of the mode and the watchdog's clearing of ref_lost. In Icarus the first fails
six checks, the second four and the third two.
