Design review
=============

Each case below was found before any circuit existed, by working a concrete case through the plan's own numbers,
and the plan now carries its fix. A second reading of the plan added cases R2-1 to R2-5. The last column names
the run or test that covers each fix and where it stands today. A case that is still open is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-1
     - One 0.08 % trim step through a 3 us filter moved the phase by 18 ps nominal and 30 ps at loop gain -25 %
       with the fast corner's RC, against 25 ps.
     - serious
     - Trim filter of 10 us nominal (7.6 us at the fast corner), 13 ps worst.
     - Row trim_filter (vco bench, sign-off run, schematic): met at every corner (12.1, 15.8 and 9.2 us at the
       typical, slow and fast corners). Row tracking_step (model bench, sign-off run): 4.77, 5.72 and 13.24 ps,
       met.
   * - DR-2
     - Out of the window after a cold start, a tracker stepping every 0.64 us ran ahead of its filter: 15 to 21
       steps in a burst held the phase 164 to 245 ps off.
     - serious
     - An 11-bit up/down counter stepped every 32 cycles whose top six bits drive the DAC, so a run of decisions
       moves the DAC at most once every 1024 cycles.
     - Tracker testbench (Icarus, make test) and logic bench (decimation): met. Row tracking_step (model
       bench, sign-off run): met at every corner, the trim following 6, 6 and 5 codes.
   * - DR-3
     - The trim filter started from 0 V, so 0.4 to 0.6 % of frequency was still to come at release and cold
       start took 14 to 19 us.
     - serious
     - trim_load bypasses the filter resistor through reset, the bias wait and every trim load.
     - Bias testbench (trim_load settle time) and logic bench (trim_load through reset, the wait and every
       load): met. Row cold_start (model bench, trim filter starting at 0 V, sign-off run): 12.3, 13.6 and
       10.5 us, met.
   * - DR-4
     - Logic clocked by the reference alone sees no fb edge in lock (they align within 40 ps), and miscounts
       rings 3 % fast or slow in the search.
     - serious
     - Count fb on its own clock, gated by a window flag synchronised from ref, read back through a two-flop
       handshake.
     - Logic bench cases with fb 3 % slow, 3 % fast and aligned within 40 ps of the reference: met. Flow
       rows: not built yet.
   * - DR-5
     - A four-step binary search never measures code 0 and raises no error for a target above band 0.
     - serious
     - A fifth count of the code the search points to, the least error of the five kept, and an error flag
       when an end code is still off by more than half a band.
     - Logic bench with targets above band 0, below band 15 and exactly in both end bands: met.
   * - DR-6
     - Released half a band off at the slow corner, the loop reached 20 ps only after 15 to 16 us in all.
     - serious
     - C1 = 45 pF, I_cp = 3.6 uA x N, and vctrl preset to vhi or vlo by the sign of the kept count error.
     - Built into lpf, cp and bias. Model bench, sign-off run: cold_start, bandwidth_low and peaking met at
       every corner; bandwidth_high not met at slow (6.31 MHz, see R3-6).
   * - DR-7
     - A 1.0 GHz schematic target assumed the best extraction ratio. At 0.6, N = 14 and 16 cannot lock at the
       slow corner.
     - serious
     - Centre the ring on the schematic with wire loads, then again on the extracted netlist.
     - Rows range_low, range_high and band_overlap (vco bench, sign-off run, schematic): met at every corner,
       with 220.5 to 285.9 MHz at the low end, 979.1 to 1251.7 MHz at the high end and an overlap of at least
       51.2 % (slow corner).
       Extracted ring: not built yet.
   * - DR-8
     - The ring's 6 ps share of the jitter needs L(1 MHz) of -96 dBc/Hz at 800 MHz, and a typical ring at 125 C
       gives 10.3 ps in total.
     - serious
     - Ring target -96 dBc/Hz at 1 MHz at every corner, tail and load lengths twice minimum, up to 4.8 mA.
     - Row jitter (model bench, estimate from simulated sensitivities and device noise, sign-off run): ring
       share 1.70, 1.41 and 1.41 ps; the total is not met (see R3-2).
   * - DR-9
     - A 2 us transistor run from 300 ps at the slow corner still held 5.6 to 8.5 ps of slow tail, and a 250 ps
       reset pulse made the pump term 12.5 ps: 46 to 47 ps in all.
     - serious
     - Start from 100 ps with C1 and C2 preset 1 mV below the lock voltage, reset pulse 120 to 160 ps, pump
       mismatch under 4 %.
     - Row static_phase_error (loop bench, schematic): 41.1 ps at the typical corner (not met, listed), 18.8
       ps at slow and 18.4 ps at fast, from starts of 102 to 115 ps. The behavioural model from the same start
       with the measured K_vco holds 0.8 to 1.4 ps in cycles 80 to 89 and 2.5 to 2.7 ps in the run's last 10
       cycles. The transistor loop's larger error comes from a ring drift that the plan did not have, the
       floating bottom plates of the off band capacitors (doc/failures/ring-floating-bank.md).
   * - DR-10
     - About 450 transistors for 2 us cost about 45 minutes a corner, over the 30 minutes allowed.
     - serious
     - A 1 us transistor run from the preset start, the two-run form where a corner needs more than 30 minutes,
       and circuit faults aimed at the short benches.
     - CPU printed by the loop bench in the sign-off run (clean-clone run of .ci/run on 8021189): 55.9, 52.8
       and 65.2 CPU minutes at the typical, slow and fast corners for both runs, their pre-runs and the detector
       run, and 81 minutes for the whole sign-off run on 8 cores, against the 30 minutes aimed at (listed). A
       first qbuf with regenerative inverter pairs doubled the fast corner's time
       (doc/failures/qbuf-newton-cost.md). The circuit fault trim_legs_swapped is caught by trim_lsb_matched;
       the pump fault is built but not an entry (listed).
   * - DR-11
     - The jitter budget's rss was written as 7.4 ps instead of 7.6 ps.
     - minor
     - Corrected.
     - Row jitter: built (see R3-2).
   * - R2-1
     - A steady frequency error under 1/64 never makes two fb counts differ by two, so lock stays high while the
       loop slips a reference cycle every 2 us.
     - serious
     - Keep a running fb-minus-reference count across windows and drop lock when it moves by two.
     - Logic bench, steady 1 % error: lock drops at the first slip and not before. Met.
   * - R2-2
     - Locked cold, a loop has about 6 % of range left for drift, and a beta-multiplier ring drifts by more than
       that from -40 to 125 C at fixed band and trim.
     - serious
     - Budget the drift at fixed band and trim over temperature and supply, and compensate the ring bias.
     - Fixed with R3-1: the ring's current now falls with temperature. Row drift (vco bench, sign-off run):
       1.57 % at the typical corner, 1.83 % at slow and 2.46 % at fast, met.
   * - R2-3
     - In bypass fb stops, the fb count never returns, lock stays high, and the tracker drives the trim to its
       end.
     - serious
     - A reference-clocked time-out on each count that drops lock and raises error; bypass stops the pump and
       tracker and leaving it is a cold start.
     - Logic bench, fb stopped during the search, while locked and in bypass: error raised, no hang. Met.
   * - R2-4
     - The window flag launched on the reference edge meets fb flops whose edges coincide in lock, so every
       window may count 63 or 65 and lock is never declared.
     - serious
     - Launch the window flag on the falling reference edge and bound the crossing's delay.
     - Logic bench: the window flag is launched on the falling edge, and the cases with fb within 40 ps
       lock. The bound on the crossing's delay waits for the flow and is listed.
   * - R2-5
     - Nothing can hold the four clocks low in standby, because qbuf has no standby input.
     - serious
     - A standby input on qbuf that forces its output low after the bypass mux and turns the converter off.
     - Fixed in qbuf: the qbuf testbench holds out under 0.2 mV in standby at the typical, slow and fast corners. The top-level standby sequence waits for the control logic and is listed.

Review of the first closed loop
-------------------------------

The first whole transistor loop was reviewed by reading its netlists, benches, waveforms and results, with
a few short simulations of its oscillator and hand calculations. The cases and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R3-1
     - At fixed band, trim and vctrl the typical ring ran at 531, 802 and 1096 MHz at -40, 27 and 125 C.
     - serious
     - A falling reference mixed with the beta multiplier, so the ring's current falls with temperature;
       longer tail mirrors and a balanced V2I pair.
     - Row drift (vco bench, sign-off run, schematic): 1.57 %, 1.83 % and 2.46 % at the typical, slow and fast
       corners, against 3 %. The ring legs switched off at N = 8 had leaked into the tail mirror through 0.15 um
       switches (3.16 % at slow and 3.54 % at fast before); the switches are 0.5 um long now and the legs
       recounted (doc/failures/bias-off-leg-leakage.md). Closed.
   * - R3-2
     - The beta multiplier's flicker noise reached the tail unfiltered, about 66 to 72 ps rms.
     - serious
     - Ring sink gate filtered at 9 kHz, larger beta multiplier devices, tail mirrors 0.5 um and V2I mirror
       0.3 um long.
     - Noise budget by source (model bench, sign-off run, estimate from simulated sensitivities and device
       noise): 14.32, 9.68 and 12.75 ps rms at the typical, slow and fast corners, the bias path 14.20, 9.55 and
       12.66 ps, against 10 ps and a 3 ps bias share. The loop filters the tail's noise only up to its
       bandwidth at N = 16 (1.93, 3.74 and 2.40 MHz). Open.
   * - R3-3
     - The binary trim DAC's 31 to 32 carry spread by 0.22 to 0.30 LSB with mismatch.
     - serious
     - 63 units with the top three bits thermometer-coded, units of w = 1, l = 6, mult on every device.
     - Row trim_lsb_matched (trim bench, 30 samples, sign-off run): every sample met, 0.0767 to 0.0924 %; the
       fault that swaps legs 1 and 2 is caught by the row. Closed.
   * - R3-4
     - Floating bottom plates of the off band capacitors drifted the ring by 0.05 % through the lock run.
     - serious
     - A pfet from each bottom plate to vdd, gated by the unit's own band bit, so an off plate sits at vdd and
       never clips on the switch's junction. A long nfet keeper to vss, tried first, let the ring drift for about
       a microsecond after a band change (doc/failures/ring-plate-keeper-slow.md).
     - Row static_phase_error (loop bench, settling run, sign-off run): 12.9, 16.9 and 6.7 ps at typical, slow
       and fast; the plate's settling in an oscillator deck: within about
       30 ns at typical and 45 ns at slow. Closed.
   * - R3-5
     - vc1 took 3.0 to 5.3 us to follow the preset through the 25 kohm resistor.
     - serious
     - vc1 brought out of lpf and preset with vctrl, window ladder at 4.5 kohm.
     - Row cold_start (model bench, presets on vctrl and vc1): the bias testbench brings vc1 within 5 mV of vhi in 0.26 us at the typical
       corner (3.0 to 5.3 us before), against 0.2 us in the budget. Cold start 12.3, 13.6 and 10.5 us at the
       typical, slow and fast corners (model bench, sign-off run), met.
   * - R3-6
     - The detector and pump's gain near zero phase was 1.5 to 1.7 times its gain at 1 ns.
     - serious
     - Cause found in the detector's output gates (doc/failures/pfd-gain-near-zero.md); a faster detector
       spread the reset pulse beyond 120 to 160 ps, so the gain is carried: I_cp = 2.5 x N uA, and the model
       takes K_pd and the local K_vco at each N's lock point.
     - Rows bandwidth_low, bandwidth_high and peaking (model bench): K_pd is 1.57, 1.91 and 1.41 at the typical, slow and fast corners
       (detector bench). Model bench, sign-off run: 1.41 to 4.06, 3.74 to 6.31 and 2.03 to 2.59 MHz, so
       bandwidth_high is not met at slow, where K_pd is 1.73 to 1.79 and K_vco at the lock point of N = 12
       204 MHz/V; K_vco at the lock points spreads from 76 to 208 MHz/V at typical alone.
       The charge over a 100 ps step is not a line through zero either, so the loop bench's model takes the
       line fitted over the step's span (doc/failures/loop-model-detector.md). Open.
   * - R3-7
     - No bench started the ring from rest.
     - moderate
     - Start-up bench from rest by a supply ramp and by releasing standby, N = 8 and 16, bands 0 and 15.
     - Row startup (start-up bench by hand, on the bias with four times the reference currents and start-up
       followers): 977.7 ns at typical (all eight runs), 961.2 to 1037.2 ns at slow (four of eight runs, not
       met) and 756.1 and 975.4 ns at fast (two of eight runs). The references' 400 to 500 ns start and the
       ring sink gate's 90 ns settling set it (doc/failures/startup-ring-sink-tail.md). On the present
       design, with the frequency judged on fb periods (start-up bench by hand on b6fe9ee): 972.1 ns at
       typical, 1085.0 ns at slow (three of eight runs without a start, not met) and 1013.0 ns at fast (not met). The
       bench is in the sign-off configuration at 30.8 to 66.6 CPU minutes a corner, over its 15. Open.
   * - R3-8
     - pump_en passed a cascode gate through an nfet alone; the trim filter's off switch leaked.
     - moderate
     - Transmission gates for the pump enable; the standby pull-down of the trim filter now goes to the DAC
       node, 0.002 LSB at ff and 125 C.
     - Pump bench at ss, -40 C, 1.71 V: mismatch 0.19 %, enable in 7.6 ns. Crossings target: see
       doc/design.rst.

   * - R4-1
     - Jitter was 14.3, 9.7 and 12.8 ps at the typical, slow and fast corners, 14.2 ps of it from the tail
       current at typical, because the bias's 9 kHz filter sat before its own ring sink, the ring's iring
       diode and the V2I's sinks, which reached the ring with a gain of about 12.5.
     - serious
     - Filters on the gates of the ring's pfet tail mirror and of the V2I pair's nfet sinks (about 19 Mohm of
       res_xhigh_po onto 13 pF, bypassed while trim_load is high) were built and taken out again. The noise
       budget prints the five largest devices of the tail noise with their shares.
     - Row jitter (model bench). With the filters, 6.16, 4.81 and 4.97 ps at typical, slow and fast in a clean-clone run
       of .ci/run on b456c9a (estimates), but the loop bench's transistor cycles moved away from zero at
       typical and fast. The trace ruled out the bypass's charge and found the ring's period still moving at
       the release, with ctrl's outputs low for the first 10 to 30 ns of the run
       (doc/failures/loop-tail-filter-kick.md). Without the filters 10.78, 10.64 and 10.28 ps in the clean-clone
       run of .ci/run on dc5d7ba, with xring.xsdio, xring.xs1 and xbias.xout_ring the largest devices. Open.
   * - R4-2
     - At ff, 125 C, 1.89 V and N = 8 the ring ran with a 0.71 to 0.77 V differential swing, but the DCVSL
       qbufs gave no edge, so fb and the loop stopped.
     - serious
     - The qbuf's cross-coupled pfets are replaced by a pfet mirror load, so it switches where its two input
       currents cross (doc/failures/qbuf-fast-hot-swing.md). The oscillator bench measures every segment,
       reports a silent clock as a figure, and prints swing_margin_pct as a row of the project's own.
     - Row swing_margin (vco bench, own row): 84.1, 90.4 and 65.6 % at typical, slow and fast by hand on
       d780056, against -100 % (clk0 silent) at fast and -4.1 % at slow with the DCVSL qbuf; 87.6, 91.0 and 69.8 %
       in the clean-clone run of .ci/run on dc5d7ba, met. Quadrature there: 1.69 to 12.31 ps over 30 samples,
       two over 12 ps (open). At both crossings every clock ran (doc/design.rst, Crossings).
   * - R4-3
     - K_vco at the lock points spread from 76 to 208 MHz/V at typical, and the bandwidth from 1.41 to 6.31
       MHz over N and corners, with the pump on the beta multiplier, whose current rises with temperature.
     - serious
     - The pump mirrors the ring's N-scaled reference, so I_cp follows the ring current's temperature law.
       The V2I's output mirrors are low-threshold pfets at l = 0.7 that keep its vctrl side saturated up to
       1.3 V, with the native pair at l = 0.65 and R_deg of about 6 kohm (doc/failures/ring-v2i-drain-headroom.md).
       A V2I with a tail of its own was tried and broke drift and overlap (doc/failures/ring-v2i-fixed-tail.md,
       ring-v2i-common-part-drift.md). The oscillator bench prints kvco_spread_pct as a row of the project's own.
     - Row kvco_spread (vco bench, own row): 13.06, 16.21 and 9.57 % at typical, slow and fast by hand on
       0ac2c8d, against 75.09 % before. Rows bandwidth_low, bandwidth_high and peaking: 2.983 to 3.332 MHz and
       0.402 dB at typical by hand (model bench on 87aa5f2). In the clean-clone run of .ci/run on dc5d7ba:
       kvco_spread 12.81, 16.40 and 10.26 %, bandwidth 2.99 to 3.39 MHz over N and corners, peaking at most
       0.48 dB, met.
   * - R4-4
     - From rest the ring started in 961 to 1037 ns at the slow corner, and at ss, -40 C, 1.71 V it stayed latched
       until 1.3 to 1.6 us after a 1 us supply ramp. The sequencer counts band 8 from 1.2 us after reset, and a
       count that timed out raised error at once.
     - serious
     - One automatic restart of the cold start after a time-out in the search, and a window whose fb does not
       answer within 12 cycles of opening times out rather than being read as a slow band. A bias whose
       slewing nodes are sized for their currents, a clamped native starter for the falling reference, and wide
       bypass pairs with dummies across the ring sink's and trim's filters (doc/failures/bias-startup-settle.md).
       The start-up bench also runs the bias alone for 3 us and prints bias_settle_ns, a row of the project's
       own at most the 1000 ns wait, because the ring's judgement cannot see a slow creep
       (doc/failures/startup-bench-creep.md).
     - Logic bench (Icarus, by hand on b0e6230): fb starting 1.5 us after reset locks with one retry and no error, and
       fb never starting raises error after the second bias wait, 140 cycles after reset. Rows startup and
       bias_settle (start-up bench, `signoff sim` by hand on the circuits of 0b7887d): 560.9 / 701.1 / 479.2 ns and 586.6 /
       722.4 / 486.5 ns at typical / slow / fast, met; at ss, -40 C, 1.71 V 959.8 and 975.5 ns, and at ff, 125 C,
       1.89 V 892.7 and 950.2 ns, with no latched run (doc/design.rst, Testbenches).
   * - R4-5
     - The loop bench's ten transistor cycles started while fb's period still moved, and their only check, a
       correction of the right sign, would pass a dead pump whose ring drifts the right way.
     - serious
     - ctrl's cosim is built with --x-initial-edge, the wait is eight cycles, and a twin with the pump held off
       must show fb's period steady before the release (a line through five periods within 0.5 ps a cycle,
       row start_drift of the project's own).
       The twin places the pumped run, whose correction relative to the twin over the model's is printed as
       pump_correction_ratio, a row of the project's own (at least 0.5). The pump's cascode bias is decoupled,
       so its first pumped cycle after a release carries the charge of a pump that was on before.
     - Rows pump_correction, start_drift and model_agreement (loop bench): see the sign-off run's figures in
       README. By hand on 30fc11f with the wait of eight cycles: pump correction 0.988 / 1.010 / 0.990, start
       drift 0.198 / 0.448 / 0.326 ps, model error 4.92 / 8.25 / 4.53 % at typical / slow / fast, met. The whole
       transistor loop for 1 us (loop_whole by hand on d772013) gave static phase errors of 0.44, 32.3 and
       10.9 ps and lock wander of 3.1, 4.0 and 4.6 ps, the slow one still settling (doc/design.rst). The loop
       bench at ff, 125 C, 1.89 V on d772013 met every loop row; at ss, -40 C, 1.71 V (30fc11f with the wait
       of eight cycles) every loop row but start_drift (0.503 ps). After the bias's start-up repair the 25 ps
       step read a start drift of 0.762 ps at fast on a twin whose periods held within 1 ps at 12.5 ps, so the
       pair and its lock-point runs now take 12.5 ps (doc/failures/loop-start-drift-step.md): start drift
       0.012 / 0.016 / 0.067 ps, pump correction 0.990 / 0.915 / 0.991 and model error 5.45 / 5.94 / 3.97 % at
       typical / slow / fast in the sign-off run on 6832f04. By hand on f199d5f every loop row was met at
       both crossings: start drift 0.052 ps at ss, -40 C, 1.71 V and 0.027 ps at ff, 125 C, 1.89 V, model
       error 5.44 / 5.31 %, pump correction 0.98 / 0.882.
   * - R4-6
     - The sign-off run took about 600 CPU minutes on twelve slots over eight cores, without the start-up bench
       or a circuit fault on a model row, while CI must land within 120 minutes on machines that may have fewer
       cores.
     - serious
     - One slot a core for signoff, and one machine-wide pool of ngspice slots, one a core, that every bench's
       runs take (model/sim.py), so the benches' own parallel runs never exceed the cores. Every bench prints
       cpu_min. The oscillator, model, loop, trim and quadrature benches take fewer and shorter runs; the
       start-up bench and the fault pump_double_mirror are in the sign-off run.
     - CPU minutes of every bench and fault in the sign-off run (doc/design.rst, Sign-off run): the clean-clone
       run of .ci/run on d772013 took 299.8 CPU minutes and 49.7 minutes on eight cores, with the start-up
       bench at 97.9 of them and the faults at 47.9, met (416.6 and 65.5 on 50b4508 with the same decks on a
       slower day). The run on 3bf4b24 took 277.4 CPU minutes and 45.0 minutes with five faults. On two cores
       it would take at least 140 minutes, so it stays open (signoff/pending, ci_time).
   * - R4-7
     - At N = 8 at typical the search kept band 8 and the loop settled above the window, with little of the
       band's reach left.
     - serious
     - The model bench takes the loop gain in the band that the cold start keeps and prints hold_pct, the
       smaller margin each way between N x 50 MHz and that band's reach, as a row of the project's own. The
       search itself is unchanged.
     - Row hold (model bench): 7.26, 6.38 and 8.61 % at the typical, slow and fast corners in the clean-clone
       run of .ci/run on dc5d7ba, met (4.151, 4.670 and 5.359 % before the V2I change, by hand).
   * - R5-2
     - The reference stopping while locked left lock high and error low, while the model's pump pulled vctrl to
       -14.8 V.
     - serious
     - A watchdog on fb (rtl/ref_watchdog.sv) gates lock and pump_en off and raises error after 8 fb cycles
       without a reference edge, and the cold start resumes once the reference returns. The model's pump stops
       at the rails.
     - Logic bench: lock and the pump off and error raised 227.9 ns after the last reference edge, a new lock once
       it returns. Row reference_loss (model bench, own row): 241.3 / 227.6 / 244.4 ns at typical / slow / fast
       by hand on b0e6230, vctrl no lower than 0.065 V, met.
   * - R5-3
     - Leaving standby at N = 8 the bias took 2.14 us to restart at typical, against the sequencer's 50-cycle
       wait, and a count time-out still went straight to error.
     - serious
     - The retry of R4-4, and the bias repair of R4-4.
     - Logic bench cases of R4-4, met. Start-up bench: the standby release at N = 8 starts the ring in 549.1 to
       560.9 / 501.5 to 701.1 / 470.9 to 474.3 ns at typical / slow / fast (bands 0 and 15) and the bias alone
       settles in 586.6 / 722.4 / 480.0 ns, met. Bias testbench (pump and trim currents included): restart_n8_us
       0.67 / 0.86 / 0.52 us, 0.83 us at ss, -40 C, 1.71 V and 0.97 us at ff, 125 C, 1.89 V, by hand on
       the circuits of 0b7887d.
   * - R5-5
     - Bypass set while locked left the ring, the fb and dummy qbufs and both dividers running, with vctrl
       floating.
     - serious
     - Bypass turns the ring, pump and trim currents off in the bias (part_off), as standby does, while the
       references and the ladder run, and ctrl holds vctrl and vc1 at vmid through the preset.
     - Bias testbench by hand on b0e6230: in bypass the three sinks carry 10.5 nA at typical and 9.9 nA at
       fast, vmid stays at 0.902 and 0.946 V, and the currents are back within 1 % 0.58 and 0.39 us after
       bypass falls. Logic bench: bypass while locked drops lock and the pump and presets vmid, and leaving it
       ends in a new lock. The transistor bench of both modes is not built yet (signoff/pending).
   * - R5-4
     - At ss, -40 C, 1.71 V the loop bench stopped in its lock-point search, and K_vco spread read 25.88 % there,
       which the sign-off corners did not see.
     - serious
     - The oscillator bench reads K_vco at -40, 27 and 125 C at each corner's process and supply, as it reads
       the drift and the swing margin (doc/failures/vco-kvco-cold.md). The lock-point search stopped because
       ngspice fell back to its transient op, which left the bias's filters unsettled: the tuning runs now
       start from a running ring's state, and a run whose log shows that fallback fails
       (doc/failures/loop-cold-crossing-start.md).
     - The loop bench ran through at ss, -40 C, 1.71 V by hand on 30fc11f, with every loop row met but
       start_drift (0.503 ps a cycle against 0.5). Row kvco_spread (vco bench, own row) still misses at slow
       (signoff/pending, with thirteen attempts); the best sizing met it at the three corners and at the cold
       crossing (18.94 %) by hand on 288fe2a, but has not yet run on the loop bench with the longer wait. Open.
   * - R5-6
     - A pump at half its current passes every row, so the planned pump fault would not be caught.
     - serious
     - The fault entry pump_double_mirror puts 50 fingers in the bias's pump output mirror in place of 25, so
       I_cp doubles at every N. The half mirror stays in tests/faults/ as a listed miss.
     - Row bandwidth_high (model bench): with the patch 7.21, 7.09 and 7.14 MHz at the typical, slow and fast
       corners against 5 MHz, caught in the clean-clone run of .ci/run on 31272ed. The half mirror gave 1.43 to
       1.56 MHz at typical by hand, every row the design meets still met (a listed miss).
   * - R6-1
     - With the band forced (CONTROL = 0x0A) and the loop locked, standby was set and released, and fb started
       1.6 us after the release. The first lock window timed out and the sequencer went straight to ERROR,
       because the retry was taken only in the search.
     - serious
     - A time-out in the first lock window after LOAD returns to the bias wait once, with the pump off, and
       only a second raises error.
     - Logic bench (Icarus, sign-off run): with fb 1.6 us late, lock 488 cycles after the release with one
       retry, two pump releases and no error; with fb never starting, error after the second bias wait (171
       cycles). Met. The fault logic_forced_retry_spent is caught by the logic bench. Bench forced_start
       (fitted loop with ctrl in d_cosim, N = 8, by hand at typical on ad38a4a): lock 7.97 us after the
       standby release, no error (doc/design.rst, Control logic).
   * - R6-2
     - The reference stopped while locked and came back, and bypass was written on its second edge. The
       sequencer entered BYPASS before its bias wait, bypass stopped fb, and error and ref_lost held for the
       whole mode. Standby did the same.
     - moderate
     - ctrl leaves ref_lost out of error while bypass or standby is set and after it until the watchdog clears
       ref_lost in the bias wait. A new loss, told apart by the watchdog's epoch bit, still shows at once.
     - Logic bench, both modes: error low from the write through 3000 cycles of the mode and the relock after
       it, ref_lost held through the mode and cleared after it. Two further cases stop the reference again 1
       and 4 cycles after bypass is left, and error rises. Met. The fault logic_mode_mask_short is caught by
       the logic bench.
   * - R6-3
     - The extraction ratio will differ between the ends of the band bank, since band 0's load is mostly
       wiring and junctions and band 15's mostly MIM plates, and scaling the ring's current meets both range
       ends only while the ratio at band 0 is at least 0.64 of that at band 15.
     - serious
     - Measure the extracted ratio at both ends of the bank on a first drawn stage at each corner, and
       re-centre the ring's current and the bank on band 0 at vmid of at least 880 MHz at N = 16 (slow) and
       band 15 at vmid of at most 360 MHz at N = 8 (fast).
     - Belongs to the drawn ring, which is not built yet (signoff/pending, ring_layout). Open.
   * - R6-4
     - 86 % of the bias path's jitter variance comes from four devices that no filter reaches: the bias's
       ring sink, the V2I tail sinks xsdio and xs1 (97 % flicker) and the ring's iring diode.
     - serious (jitter row)
     - Size these devices for flicker by area, checking the settling of the V2I and the tail and the
       start-up.
     - Waits until the whole specification is built, because the jitter row already has five recorded
       attempts and gets no new one before then (signoff/pending, jitter). The drawn ring's script will take
       these sizes as parameters. Open.
   * - R7-1
     - Cold at 1.71 V the hi latch never set and lo tripped up to 178 mV off, as the latch's nfet pair barely
       conducted.
     - serious
     - A pfet latch input pair.
     - Rows window_threshold and window_threshold_ranges, within 1.1 mV. Met.
   * - R7-2
     - With its 30 samples at the slow corner, five qbuf draws missed the 12 ps quadrature spacing, up to 16.21 ps.
     - serious
     - Level shifter at twice the area, select NAND retrimmed.
     - Row quadrature at every corner. Met.
