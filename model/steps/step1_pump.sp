tyrstrobe loop at N = 16, transistor pump, bias and filter

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1u
.option method=trap
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/bias.spice
.include ../../spice/cp.spice
.include ../../spice/lpf.spice

* loop
.param vdd = 1.8
.param fref = 50meg
.param n = 16
.param f0 = 800meg
.param kvco = 150meg
.param vmid = 0.9
.param treset = 140p

* start
.param step0 = 100p
.param vlock = {vmid + (n * fref - f0) / kvco}
.param vstart = {vlock - 1m}
.param fstart = {f0 + kvco * (vstart - vmid)}
.param tdigital = 1p
.param tfb1 = {0.25 / fstart + 2 * tdigital}
.param tref1 = {tfb1 - step0}

* supply and reference
vdd vdd 0 {vdd}
nrefosc 0 ref refb vdd 0 reference_clock
.model reference_clock ring f0={fref} kvco=0 vmid=0 phase0={1 - fref * (tref1 - tdigital)}
aref [ref] [ref_d] adc
.model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={tdigital} fall_delay={tdigital}

* oscillator
nring vctrl out outb vdd 0 oscillator
.model oscillator ring f0={f0} kvco={kvco} vmid={vmid} phase0=0.75

* divider
aring [out] [ring_d] adc
adiv ring_d fb_d divider
.model divider d_fdiv div_factor={n} high_cycles={n / 2} rise_delay={tdigital} fall_delay={tdigital}

* detector
aone one logic_high
.model logic_high d_pullup load=1f
aup one ref_d null reset up_d upb_d flop
adn one fb_d null reset dn_d dnb_d flop
.model flop d_dff clk_delay={tdigital} set_delay={tdigital} reset_delay={tdigital} rise_delay={tdigital} fall_delay={tdigital}
areset [up_d dn_d] reset reset_gate
.model reset_gate d_and rise_delay={treset - tdigital} fall_delay={tdigital}

* detector outputs to the pump
* Each switch is driven by one kit inverter from the opposite flop output. The pump's on edges
* are upb falling and dn rising, so a driver's rise and fall delays differ into the static
* phase error twice over: buf_2 (73 ps rise, 93 ps fall here) put it at 24 ps.
adrive [upb_d up_d dnb_d dn_d] [upb_l up_l dnb_l dn_l] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p
xinv_up upb_l 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xinv_upb up_l 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xinv_dn dnb_l 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xinv_dnb dn_l 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* static settings: N = 16, trim 32, preset released, pump on
v_high s_high 0 {vdd}
v_low s_low 0 0
xbuf_high s_high 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low s_low 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbuf_pump_en s_high 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2

* bias
xbias high low low high low low low low low low low low low low
+ vctrl vc1 ipump iring itrim vhi vmid vlo vdd 0 bias
* The ring is behavioural here, so its two current inputs are stood in for by the
* diodes it holds them with.
xiring_load iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xitrim_load itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* charge pump and loop filter
xcp up upb dn dnb ipump pump_en vctrl vdd 0 cp
xlpf vctrl vc1 0 lpf
.ic v(vctrl)={vstart} v(vc1)={vstart}

* wire loads, as in the analog top
cwire_vctrl vctrl 0 30f
cwire_ipump ipump 0 25f
cwire_iring iring 0 25f
cwire_itrim itrim 0 25f
cwire_vhi vhi 0 15f
cwire_vmid vmid 0 15f
cwire_vlo vlo 0 15f
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f

* detector inputs for measurement
aprobe [ref_d fb_d] [ref_probe fb_probe] probe
.model probe dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which triples the number of steps; the 25 ps bound holds either way.
set xtrtol=7
pre_osdi ring.osdi
if $?tstop
else
  set tstop = 1u
end
tran 25p $tstop 0 25p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata detector.txt v(ref_probe) v(fb_probe) v(vctrl) v(vc1)
wrdata pump.txt v(up) v(upb) v(dn) v(dnb)
.endc

.end
