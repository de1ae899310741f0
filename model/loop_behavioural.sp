tyrstrobe behavioural loop at N = 16

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1u
.option method=trap

* loop
.param vdd = 1.8
.param fref = 50meg
.param n = 16
.param f0 = 800meg
.param kvco = 150meg
.param vmid = 0.9
.param icp = {n * 3.6u}
.param treset = 140p

* start
.param fstep = 0
.param step0 = 100p
.param vlock = {vmid + (n * fref - f0) / kvco}
.param vstart = {vlock - 1m}
.param fstart = {f0 * (1 + fstep) + kvco * (vstart - vmid)}
.param tdigital = 1p
.param tfb1 = {0.25 / fstart + 2 * tdigital}
.param tref1 = {tfb1 - step0}

* supply and reference
vdd vdd 0 {vdd}
* The reference is a second copy of the oscillator model at a fixed
* frequency. A pulse source with short edges loses its end-of-edge time
* point now and then, which moved the detector's reference edge by 2.4 ps.
nrefosc 0 ref refb vdd 0 reference_clock
.model reference_clock ring f0={fref} kvco=0 vmid=0 phase0={1 - fref * (tref1 - tdigital)}
aref [ref] [ref_d] adc
.model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={tdigital} fall_delay={tdigital}

* oscillator
* The phase starts at 0.75 cycle, so out starts low and the first rising
* edge comes a quarter cycle in.
nring vctrl out outb vdd 0 oscillator
.model oscillator ring f0={f0 * (1 + fstep)} kvco={kvco} vmid={vmid} phase0=0.75

* divider
aring [out] [ring_d] adc
adiv ring_d fb_d divider
.model divider d_fdiv div_factor={n} high_cycles={n / 2} rise_delay={tdigital} fall_delay={tdigital}

* detector
* The reset AND carries the reset delay, so up and dn overlap by treset.
aone one logic_high
.model logic_high d_pullup load=1f
aup one ref_d null reset up_d upb_d flop
adn one fb_d null reset dn_d dnb_d flop
.model flop d_dff clk_delay={tdigital} set_delay={tdigital} reset_delay={tdigital} rise_delay={tdigital} fall_delay={tdigital}
areset [up_d dn_d] reset reset_gate
.model reset_gate d_and rise_delay={treset - tdigital} fall_delay={tdigital}

* charge pump
apump [up_d dn_d] [up dn] pump_switch
* dac_bridge puts a time point at the start of its ramp but not at the end,
* so a long ramp loses pump charge to interpolation. 1 ps keeps the loss
* under 0.1 ps of phase a cycle (10 ps ramps lost up to 0.5 ps).
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
bpump 0 vctrl i = {icp} * (v(up) - v(dn))

* loop filter
.include ../spice/lpf.spice
xlpf vctrl vc1 0 lpf
.ic v(vctrl)={vstart} v(vc1)={vstart}

* detector inputs for measurement
aprobe [ref_d fb_d] [ref_probe fb_probe] probe
.model probe dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
set num_threads=1
pre_osdi ring.osdi
if $?fstep
  alterparam fstep = $fstep
  reset
end
if $?tstop
else
  set tstop = 2u
end
tran 25p $tstop 0 25p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata detector.txt v(ref_probe) v(fb_probe) v(vctrl) v(vc1)
.endc

.end
