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
.param kvco2 = 0
.param vmid = 0.9
.param vhi = 1.0
.param vlo = 0.8
.param iup = {n * 2.5u}
.param idn = {n * 2.5u}
.param kpd = 1
.param treset = 140p
.param tref_detector = 0
.param tfb_detector = 0
.param trim_lsb = 0.0008
.param trim_tau = 10u
.param rtrim = 1meg
.param rload = 1k
.param rpreset = 1k

* start
.param fstep = 0
.param step0 = 100p
.param dlock = {n * fref - f0}
.param vlock = {vmid + 2 * dlock / (kvco + sqrt(kvco * kvco + 4 * kvco2 * dlock))}
.param vstart = {vlock - 1m}
.param fstart = {(f0 + kvco * (vstart - vmid) + kvco2 * (vstart - vmid) * (vstart - vmid)) * (1 + fstep)}
.param tdigital = 1p
.param tfb1 = {0.25 / fstart + 2 * tdigital}
.param tref1 = {tfb1 - step0}

* supply and reference
vdd vdd 0 {vdd}
vunity unity 0 1
* The reference is a second copy of the oscillator model at a fixed
* frequency. A pulse source with short edges loses its end-of-edge time
* point now and then, which moved the detector's reference edge by 2.4 ps.
nrefosc 0 unity ref refb vdd 0 reference_clock
.model reference_clock ring f0={fref} kvco=0 vmid=0 phase0={1 - fref * (tref1 - tdigital)}
* ref_on stays at 1 but where a run stops the reference
vref_on ref_on 0 1
bref_gate ref_gated 0 v = v(ref) * v(ref_on)
aref [ref_gated] [ref_d] adc
.model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={tdigital} fall_delay={tdigital}

* logic: fixed settings
vband band 0 0
vtrim trim_code 0 32
vload trim_load 0 0
vpump pump_en 0 1
vpreset1 preset1 0 0
vpreset0 preset0 0 0
* end of logic

* oscillator
* The tuning curve is the lock band's. The band table, the filtered trim
* code and a drift scale it, one volt on scale for none.
bband band_factor 0 v = pwl(v(band), 0, 1, 15, 1)
vdrift drift 0 0
bscale scale 0 v = v(band_factor) * (1 + trim_lsb * (v(vtf) - 32)) * (1 + fstep) * (1 + v(drift))
* The phase starts at 0.75 cycle, so out starts low and the first rising
* edge comes a quarter cycle in.
nring vctrl scale out outb vdd 0 oscillator
.model oscillator ring f0={f0} kvco={kvco} kvco2={kvco2} vmid={vmid} phase0=0.75

* divider
aring [out] [ring_d] adc
adiv ring_d fb_d divider
.model divider d_fdiv div_factor={n} high_cycles={n / 2} rise_delay={tdigital} fall_delay={tdigital}

* detector
* The reset AND carries the reset delay, so up and dn overlap by treset. A
* delay on one input moves the phase of zero charge, as measured on the
* transistor detector and pump.
aone one logic_high
.model logic_high d_pullup load=1f
aref_detector ref_d ref_detector detector_ref_delay
.model detector_ref_delay d_buffer rise_delay={tdigital + tref_detector} fall_delay={tdigital}
afb_detector fb_d fb_detector detector_fb_delay
.model detector_fb_delay d_buffer rise_delay={tdigital + tfb_detector} fall_delay={tdigital}
aup one ref_detector null reset up_d upb_d flop
adn one fb_detector null reset dn_d dnb_d flop
.model flop d_dff clk_delay={tdigital} set_delay={tdigital} reset_delay={tdigital} rise_delay={tdigital} fall_delay={tdigital}
areset [up_d dn_d] reset reset_gate
.model reset_gate d_and rise_delay={treset - tdigital} fall_delay={tdigital}

* charge pump
apump [up_d dn_d] [up dn] pump_switch
* dac_bridge puts a time point at the start of its ramp but not at the end,
* so a long ramp loses pump charge to interpolation. 1 ps keeps the loss
* under 0.1 ps of phase a cycle (10 ps ramps lost up to 0.5 ps).
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
* Its output devices leave saturation near either rail, so each current falls to zero over the last
* vsat before its rail and vctrl stops there (vsat is an estimate: the output cascode's drain-source
* saturation, about twice its overdrive).
.param vsat = 0.2
bpump 0 vctrl i = kpd * v(pump_en) * (iup * v(up) * min(1, max(0, (vdd - v(vctrl)) / vsat))
+ - idn * v(dn) * min(1, max(0, v(vctrl) / vsat)))

* loop filter
.include ../spice/lpf.spice
xlpf vctrl vc1 0 lpf
.ic v(vctrl)={vstart} v(vc1)={vstart} v(vtf)=32

* preset to vlo (01), vmid (10) or vhi (11) through the tap and its switch
bpreset_on preset_on 0 v = v(preset1) + v(preset0) - v(preset1) * v(preset0)
bpreset_level preset_level 0 v = (1 - v(preset1)) * v(preset0) * vlo + v(preset1) * (1 - v(preset0)) * vmid + v(preset1) * v(preset0) * vhi
bpreset 0 vctrl i = (v(preset_level) - v(vctrl)) * v(preset_on) / rpreset
bpreset1 0 vc1 i = (v(preset_level) - v(vc1)) * v(preset_on) / rpreset

* trim DAC and filter, in codes, its resistor bypassed while trim_load is high
btrim 0 vtf i = (v(trim_code) - v(vtf)) * (1 / rtrim + v(trim_load) / rload)
ctrim vtf 0 {trim_tau / rtrim}

* window comparator, sampled at the falling reference edge
bwin_hi win_hi 0 v = 0.5 * (1 + tanh((v(vctrl) - vhi) / 1m))
bwin_lo win_lo 0 v = 0.5 * (1 + tanh((vlo - v(vctrl)) / 1m))
awin [win_hi win_lo] [win_hi_d win_lo_d] window_adc
.model window_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay={tdigital} fall_delay={tdigital}
arefb ref_d refb_d inverter
.model inverter d_inverter rise_delay={tdigital} fall_delay={tdigital}
acmp_hi win_hi_d refb_d null null cmp_hi_d cmp_hib_d flop
acmp_lo win_lo_d refb_d null null cmp_lo_d cmp_lob_d flop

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
