refbuf: delay, edges and power at 50 MHz
.option scale=1u

* supplies
vvdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* reference through 50 ohm with 100 ps edges
vref src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rsrc src in 50
cwire_in in 0 5f

xdut in out vddbuf 0 refbuf

* loads: detector ref input and the kit inverter towards the logic
cwire_out out 0 5f
vfb fbsrc 0 pulse(0 {vdd} 2.1n 100p 100p 9.9n 20n)
rfb fbsrc fbin 50
xfbdrv fbin 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xpfd out fb up upb dn dnb vdd 0 pfd
xlogic out 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
cload_up up 0 4f
cload_upb upb 0 4f
cload_dn dn 0 4f
cload_dnb dnb 0 4f

.tran 2p 62n

* figures
.meas tran t_rise trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.meas tran t_fall trig v(in) val={vdd/2} fall=2 targ v(out) val={vdd/2} fall=2
.meas tran e_rise trig v(out) val={0.2*vdd} rise=2 targ v(out) val={0.8*vdd} rise=2
.meas tran e_fall trig v(out) val={0.8*vdd} fall=2 targ v(out) val={0.2*vdd} fall=2
.meas tran ibuf avg i(vbuf) from=20n to=60n
.meas tran delay_rise_ps param={t_rise*1e12}
.meas tran delay_fall_ps param={t_fall*1e12}
.meas tran rise_ps param={e_rise*1e12}
.meas tran fall_ps param={e_fall*1e12}
.meas tran power_uw param={-ibuf*vdd*1e6}

.control
set num_threads=1
.endc
.end
