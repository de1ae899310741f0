pfd: reset pulse, pulse widths, input asymmetry, output skew and the gain with the pump
.option scale=1u

vvdd vdd 0 {vdd}

* reference: 50 ohm, 100 ps edges, receiver and its logic inverter load
vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref refsrc refin 50
xrefbuf refin ref vdd 0 refbuf
xlogic ref 0 0 vdd vdd refl sky130_fd_sc_hd__inv_2
cwire_ref ref 0 5f

* feedback: 50 ohm into a kit buffer, standing in for the divider's output stage
* fb edge offset from ref (source side), one per cycle: 0, -20 ps, +20 ps, -50 ps, +50 ps, 0, +1 ns, -1 ns
* The small offsets come first, because a 1 ns lead of fb lengthens both pulses of the next cycle by
* up to 19 ps.
vfb fbsrc 0 pwl(0 0
+ 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ 21.98n 0 22.08n {vdd} 32n {vdd} 32.1n 0
+ 42.02n 0 42.12n {vdd} 52n {vdd} 52.1n 0
+ 61.95n 0 62.05n {vdd} 72n {vdd} 72.1n 0
+ 82.05n 0 82.15n {vdd} 92n {vdd} 92.1n 0
+ 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0
+ 123n 0 123.1n {vdd} 133n {vdd} 133.1n 0
+ 141n 0 141.1n {vdd} 151n {vdd} 151.1n 0)
rfb fbsrc fbin 50
xfbdrv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cwire_fb fb 0 5f

xdut ref fb up upb dn dnb vdd 0 pfd
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f

* pump at N = 16 into a held vctrl, so that its charge per cycle gives the gain
* Ideal sink, bench only, stands in for the bias block's ipump output device (16 x 3.6 uA).
iipump ipump 0 57.6u
ven en_in 0 {vdd}
xen en_in 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2
xcp up upb dn dnb ipump pump_en vctrl_cp vdd 0 cp
vmeas vctrl_cp vctrl 0
vvctrl vctrl 0 0.9

.tran 1p 161n 0 2p

* offsets at the detector pins
.meas tran off0 trig v(ref) val={vdd/2} rise=1 td=0.5n targ v(fb) val={vdd/2} rise=1 td=0.5n
.meas tran off1 trig v(ref) val={vdd/2} rise=1 td=20.5n targ v(fb) val={vdd/2} rise=1 td=20.5n
.meas tran off2 trig v(ref) val={vdd/2} rise=1 td=40.5n targ v(fb) val={vdd/2} rise=1 td=40.5n
.meas tran off3 trig v(ref) val={vdd/2} rise=1 td=60.5n targ v(fb) val={vdd/2} rise=1 td=60.5n
.meas tran off4 trig v(ref) val={vdd/2} rise=1 td=80.5n targ v(fb) val={vdd/2} rise=1 td=80.5n
.meas tran off5 trig v(ref) val={vdd/2} rise=1 td=100.5n targ v(fb) val={vdd/2} rise=1 td=100.5n
.meas tran off6 trig v(ref) val={vdd/2} rise=1 td=120.5n targ v(fb) val={vdd/2} rise=1 td=120.5n
.meas tran off7 trig v(ref) val={vdd/2} rise=1 td=140.5n targ v(fb) val={vdd/2} rise=1 td=140.5n

* pulse widths
.meas tran wup1 trig v(up) val={vdd/2} rise=1 td=20.5n targ v(up) val={vdd/2} fall=1 td=20.5n
.meas tran wdn1 trig v(dn) val={vdd/2} rise=1 td=20.5n targ v(dn) val={vdd/2} fall=1 td=20.5n
.meas tran wup2 trig v(up) val={vdd/2} rise=1 td=40.5n targ v(up) val={vdd/2} fall=1 td=40.5n
.meas tran wdn2 trig v(dn) val={vdd/2} rise=1 td=40.5n targ v(dn) val={vdd/2} fall=1 td=40.5n
.meas tran wup6 trig v(up) val={vdd/2} rise=1 td=120.5n targ v(up) val={vdd/2} fall=1 td=120.5n
.meas tran wdn6 trig v(dn) val={vdd/2} rise=1 td=120.5n targ v(dn) val={vdd/2} fall=1 td=120.5n
.meas tran wup7 trig v(up) val={vdd/2} rise=1 td=140.5n targ v(up) val={vdd/2} fall=1 td=140.5n
.meas tran wdn7 trig v(dn) val={vdd/2} rise=1 td=140.5n targ v(dn) val={vdd/2} fall=1 td=140.5n

* charge into vctrl, one reference cycle each
.meas tran q0 integ i(vmeas) from=0.5n to=20.5n
.meas tran q1 integ i(vmeas) from=20.5n to=40.5n
.meas tran q2 integ i(vmeas) from=40.5n to=60.5n
.meas tran q3 integ i(vmeas) from=60.5n to=80.5n
.meas tran q4 integ i(vmeas) from=80.5n to=100.5n
.meas tran q5 integ i(vmeas) from=100.5n to=120.5n
.meas tran q6 integ i(vmeas) from=120.5n to=140.5n
.meas tran q7 integ i(vmeas) from=140.5n to=160.5n

* lock-like cycle: overlap of up and dn
.meas tran tup_r when v(up)={vdd/2} rise=1 td=100.5n
.meas tran tdn_r when v(dn)={vdd/2} rise=1 td=100.5n
.meas tran tup_f when v(up)={vdd/2} fall=1 td=100.5n
.meas tran tdn_f when v(dn)={vdd/2} fall=1 td=100.5n
.meas tran tupb_f when v(upb)={vdd/2} fall=1 td=100.5n
.meas tran tupb_r when v(upb)={vdd/2} rise=1 td=100.5n
.meas tran tdnb_f when v(dnb)={vdd/2} fall=1 td=100.5n
.meas tran tdnb_r when v(dnb)={vdd/2} rise=1 td=100.5n

.meas tran reset_ps param={(min(tup_f,tdn_f)-max(tup_r,tdn_r))*1e12}
.meas tran up_ps param={wup6*1e12}
.meas tran dn_ps param={wdn6*1e12}
.meas tran offset_ps param={off6*1e12}
.meas tran up_lead_fb_ps param={wup7*1e12}
.meas tran dn_lead_fb_ps param={wdn7*1e12}
.meas tran gain_near_zero param={((wup2-wdn2)-(wup1-wdn1))/(off2-off1)}
.meas tran asymmetry_ps param={(off1-(wup1-wdn1)*(off2-off1)/((wup2-wdn2)-(wup1-wdn1)))*1e12}
.meas tran up_skew_ps param={max(abs(tupb_f-tup_r),abs(tupb_r-tup_f))*1e12}
.meas tran dn_skew_ps param={max(abs(tdnb_f-tdn_r),abs(tdnb_r-tdn_f))*1e12}

* gain as the slope of charge per cycle over phase, a share of the nominal I_cp
.meas tran q_zero_fc param={q5*1e15}
.meas tran kpd_zero param={(q4-q3)/((off4-off3)*57.6e-6)}
.meas tran kpd_large param={(q6-q7)/((off6-off7)*57.6e-6)}
.meas tran kpd_ratio param={kpd_zero/kpd_large}

* phase at the pins where the charge per cycle is zero, between the -20 ps and +20 ps cycles
.meas tran zero_charge_ps param={(off1-q1*(off2-off1)/(q2-q1))*1e12}

.control
set num_threads=1
.endc
.end
