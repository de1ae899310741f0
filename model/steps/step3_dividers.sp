tyrstrobe loop at N = 16, behavioural ring, transistor dividers, reference buffer, detector, pump, bias and filter

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option scale=1u
.option method=trap
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/bias.spice
.include ../../spice/cp.spice
.include ../../spice/div2.spice
.include ../../spice/divn.spice
.include ../../spice/lpf.spice
.include ../../spice/pfd.spice
.include ../../spice/refbuf.spice

* loop
.param vdd = 1.8
.param fref = 50meg
.param n = 16
.param f0 = 800meg
.param kvco = 150meg
.param vmid = 0.9

* start
* The source's delay is set in .control, so that ref leads the first fb edge by
* step0 at the detector's inputs.
.param step0 = 100p
.param vlock = {vmid + (n * fref - f0) / kvco}
.param vstart = {vlock - 1m}
.param tref_source = 1

* supply and reference
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} {tref_source} 100p 100p {0.5 / fref - 100p} {1 / fref})
rref ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xrefinv ref 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
xrefout refb 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2

* oscillator
nring vctrl out outb vdd 0 oscillator
.model oscillator ring f0={f0} kvco={kvco} vmid={vmid} phase0=0.75

* dividers, N = 16
xclkbuf out 0 0 vdd vdd ring_clk sky130_fd_sc_hd__clkbuf_4
xdiv2 ring_clk half halfb vdd 0 div2
xdivn half high low low fb vdd 0 divn
xfbout fb 0 0 vdd vdd fb_clkb sky130_fd_sc_hd__inv_2
xfbout2 fb_clkb 0 0 vdd vdd fb_clk sky130_fd_sc_hd__inv_2

* detector
xpfd ref fb up upb dn dnb vdd 0 pfd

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
cwire_ref ref 0 12f
cwire_refb refb 0 20f
cwire_fb fb 0 12f
cwire_ring_clk ring_clk 0 8f
cwire_half half 0 6f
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
vref_probe ref_probe ref 0
vfb_probe fb_probe fb 0

.control
set num_threads=1
* XSPICE devices cut trtol to 1, which triples the number of steps; the 25 ps bound holds either way.
set xtrtol=7
pre_osdi ring.osdi
if $?tstop
else
  set tstop = 1u
end

* reference edge step0 ahead of the first fb edge
* The dividers start from their operating point, so the first fb edge is found with the
* reference held off. A reference edge away from its place pumps vctrl before that edge
* and moves it, so the correction is run twice.
let step0 = 100p
let tref_source = 0
let tpre = 0
tran 25p 25n 0 25p
meas tran tfb when v(fb_probe)=0.9 rise=1
let tref_source = tfb - step0 - 170p
alterparam tref_source = $&tref_source
reset
repeat 2
  let tpre = tfb + 1n
  tran 25p $&tpre 0 25p
  meas tran tfb when v(fb_probe)=0.9 rise=1
  meas tran tref when v(ref_probe)=0.9 rise=1
  let tref_source = tref_source + tfb - tref - step0
  alterparam tref_source = $&tref_source
  reset
end

tran 25p $tstop 0 25p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata detector.txt v(ref_probe) v(fb_probe) v(vctrl) v(vc1)
wrdata pump.txt v(up) v(upb) v(dn) v(dnb)
.endc

.end
