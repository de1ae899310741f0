pfd: reset pulse, pulse widths, input asymmetry and output skew
.option scale=1u

vvdd vdd 0 {vdd}

* reference: 50 ohm, 100 ps edges, receiver and its logic inverter load
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref refsrc refin 50
xrefbuf refin ref vdd 0 refbuf
xlogic ref 0 0 vdd vdd refl sky130_fd_sc_hd__inv_2
cwire_ref ref 0 5f

* feedback: 50 ohm into a kit buffer, standing in for the divider's output stage
* fb edge offset from ref (source side): 0, +1 ns, -1 ns, -20 ps, +20 ps, 0
vfb fbsrc 0 pwl(0 0
+ 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ 23n 0 23.1n {vdd} 33n {vdd} 33.1n 0
+ 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0
+ 61.98n 0 62.08n {vdd} 72n {vdd} 72.1n 0
+ 82.02n 0 82.12n {vdd} 92n {vdd} 92.1n 0
+ 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0)
rfb fbsrc fbin 50
xfbdrv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cwire_fb fb 0 5f

xdut ref fb up upb dn dnb vdd 0 pfd

* pump steering switch gates (pfet pair on up/upb, nfet pair on dn/dnb, 2/0.15 each) and 3 fF of wire
xlup vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlupb vdd upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f

.tran 1p 118n

* offsets at the detector pins
.meas tran off1 trig v(ref) val={vdd/2} rise=1 td=20n targ v(fb) val={vdd/2} rise=1 td=20n
.meas tran off2 trig v(ref) val={vdd/2} rise=1 td=40n targ v(fb) val={vdd/2} rise=1 td=40n
.meas tran off3 trig v(ref) val={vdd/2} rise=1 td=60n targ v(fb) val={vdd/2} rise=1 td=60n
.meas tran off4 trig v(ref) val={vdd/2} rise=1 td=80n targ v(fb) val={vdd/2} rise=1 td=80n
.meas tran off5 trig v(ref) val={vdd/2} rise=1 td=100n targ v(fb) val={vdd/2} rise=1 td=100n

* pulse widths
.meas tran wup1 trig v(up) val={vdd/2} rise=1 td=20n targ v(up) val={vdd/2} fall=1 td=20n
.meas tran wdn1 trig v(dn) val={vdd/2} rise=1 td=20n targ v(dn) val={vdd/2} fall=1 td=20n
.meas tran wup2 trig v(up) val={vdd/2} rise=1 td=40n targ v(up) val={vdd/2} fall=1 td=40n
.meas tran wdn2 trig v(dn) val={vdd/2} rise=1 td=40n targ v(dn) val={vdd/2} fall=1 td=40n
.meas tran wup3 trig v(up) val={vdd/2} rise=1 td=60n targ v(up) val={vdd/2} fall=1 td=60n
.meas tran wdn3 trig v(dn) val={vdd/2} rise=1 td=60n targ v(dn) val={vdd/2} fall=1 td=60n
.meas tran wup4 trig v(up) val={vdd/2} rise=1 td=80n targ v(up) val={vdd/2} fall=1 td=80n
.meas tran wdn4 trig v(dn) val={vdd/2} rise=1 td=80n targ v(dn) val={vdd/2} fall=1 td=80n

* lock-like cycle: overlap of up and dn
.meas tran tup_r when v(up)={vdd/2} rise=1 td=100n
.meas tran tdn_r when v(dn)={vdd/2} rise=1 td=100n
.meas tran tup_f when v(up)={vdd/2} fall=1 td=100n
.meas tran tdn_f when v(dn)={vdd/2} fall=1 td=100n
.meas tran tupb_f when v(upb)={vdd/2} fall=1 td=100n
.meas tran tupb_r when v(upb)={vdd/2} rise=1 td=100n
.meas tran tdnb_f when v(dnb)={vdd/2} fall=1 td=100n
.meas tran tdnb_r when v(dnb)={vdd/2} rise=1 td=100n

.meas tran reset_ps param={(min(tup_f,tdn_f)-max(tup_r,tdn_r))*1e12}
.meas tran up_ps param={wup1*1e12}
.meas tran dn_ps param={wdn1*1e12}
.meas tran offset_ps param={off1*1e12}
.meas tran up_lead_fb_ps param={wup2*1e12}
.meas tran dn_lead_fb_ps param={wdn2*1e12}
.meas tran gain_near_zero param={((wup4-wdn4)-(wup3-wdn3))/(off4-off3)}
.meas tran asymmetry_ps param={(off3-(wup3-wdn3)*(off4-off3)/((wup4-wdn4)-(wup3-wdn3)))*1e12}
.meas tran up_skew_ps param={max(abs(tupb_f-tup_r),abs(tupb_r-tup_f))*1e12}
.meas tran dn_skew_ps param={max(abs(tdnb_f-tdn_r),abs(tdnb_r-tdn_f))*1e12}

.control
set num_threads=1
.endc
.end
