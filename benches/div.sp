* div2 and divn feedback divider testbench

* The divider has no reset. Chains a and d start from the DC operating point and chains b, c and e
* from counter states forced with .ic, and every chain must be in its count cycle by 10 ns.

* supplies
vsup vdd 0 {vdd}
vsupe vdde 0 {vdd}
vhalf half 0 {vdd/2}

* n_sel levels through kit buffers
vone one_src 0 {vdd}
vzero zero_src 0 0
xbone one_src 0 0 vdd vdd sel_one sky130_fd_sc_hd__buf_2
xbzero zero_src 0 0 vdd vdd sel_zero sky130_fd_sc_hd__buf_2

* clock sources, 50 ohm and 30 ps edges
vclk_a src_a 0 pulse(0 {vdd} 200p 30p 30p {0.3125n-30p} 0.625n)
vclk_b src_b 0 pulse(0 {vdd} 200p 30p 30p {0.3125n-30p} 0.625n)
vclk_c src_c 0 pulse(0 {vdd} 200p 30p 30p {0.25n-30p} 0.5n)
vclk_d src_d 0 pulse(0 {vdd} 200p 30p 30p {0.25n-30p} 0.5n)
vclk_e src_e 0 pulse(0 {vdd} 200p 30p 30p {0.625n-30p} 1.25n)
vclk_f src_f 0 pulse(0 {vdd} 200p 30p 30p {1.6667n-30p} 3.3333n)
rsrc_a src_a drv_a 50
rsrc_b src_b drv_b 50
rsrc_c src_c drv_c 50
rsrc_d src_d drv_d 50
rsrc_e src_e drv_e 50
rsrc_f src_f drv_f 50

* drivers standing in for the feedback qbuf
xdrv_a drv_a 0 0 vdd vdd in_a sky130_fd_sc_hd__clkbuf_4
xdrv_b drv_b 0 0 vdd vdd in_b sky130_fd_sc_hd__clkbuf_4
xdrv_c drv_c 0 0 vdd vdd in_c sky130_fd_sc_hd__clkbuf_4
xdrv_d drv_d 0 0 vdd vdd in_d sky130_fd_sc_hd__clkbuf_4
xdrv_e drv_e 0 0 vdd vdd in_e sky130_fd_sc_hd__clkbuf_4
xdrv_f drv_f 0 0 vdd vdd in_f sky130_fd_sc_hd__clkbuf_4

* a: 1.6 GHz, M = 8
xdiv2_a in_a dclk_a dclkb_a vdd 0 div2
xdivn_a dclk_a sel_one sel_zero sel_zero out_a vdd 0 divn

* b: 1.6 GHz, M = 4
xdiv2_b in_b dclk_b dclkb_b vdd 0 div2
xdivn_b dclk_b sel_zero sel_zero sel_zero out_b vdd 0 divn

* c: 2 GHz, M = 8
xdiv2_c in_c dclk_c dclkb_c vdd 0 div2
xdivn_c dclk_c sel_one sel_zero sel_zero out_c vdd 0 divn

* d: 2 GHz, M = 4
xdiv2_d in_d dclk_d dclkb_d vdd 0 div2
xdivn_d dclk_d sel_zero sel_zero sel_zero out_d vdd 0 divn

* e: 800 MHz, M = 8, own supply
xdiv2_e in_e dclk_e dclkb_e vdde 0 div2
xdivn_e dclk_e sel_one sel_zero sel_zero out_e vdde 0 divn

* f: 300 MHz, M = 4
xdiv2_f in_f dclk_f dclkb_f vdd 0 div2
xdivn_f dclk_f sel_zero sel_zero sel_zero out_f vdd 0 divn

* loads: pfd fb input on out, a matching gate on outb
xlo_a out_a 0 0 vdd vdd nc_a sky130_fd_sc_hd__inv_2
xlo_b out_b 0 0 vdd vdd nc_b sky130_fd_sc_hd__inv_2
xlo_c out_c 0 0 vdd vdd nc_c sky130_fd_sc_hd__inv_2
xlo_d out_d 0 0 vdd vdd nc_d sky130_fd_sc_hd__inv_2
xlo_e out_e 0 0 vdd vdd nc_e sky130_fd_sc_hd__inv_2
xlo_f out_f 0 0 vdd vdd nc_f sky130_fd_sc_hd__inv_2
xlb_a dclkb_a 0 0 vdd vdd ncb_a sky130_fd_sc_hd__inv_2
xlb_b dclkb_b 0 0 vdd vdd ncb_b sky130_fd_sc_hd__inv_2
xlb_c dclkb_c 0 0 vdd vdd ncb_c sky130_fd_sc_hd__inv_2
xlb_d dclkb_d 0 0 vdd vdd ncb_d sky130_fd_sc_hd__inv_2
xlb_e dclkb_e 0 0 vdd vdd ncb_e sky130_fd_sc_hd__inv_2
xlb_f dclkb_f 0 0 vdd vdd ncb_f sky130_fd_sc_hd__inv_2
cwire_out_a out_a 0 3f
cwire_out_b out_b 0 3f
cwire_out_c out_c 0 3f
cwire_out_d out_d 0 3f
cwire_out_e out_e 0 3f
cwire_out_f out_f 0 3f

* forced start b: counter in state 7 with term low, so it wraps through 0 first
.ic v(xdivn_b.q2)={vdd} v(xdivn_b.q1)={vdd} v(xdivn_b.q0)={vdd} v(xdivn_b.term)=0
.ic v(xdivn_b.xff2.s1)=0 v(xdivn_b.xff1.s1)=0 v(xdivn_b.xff0.s1)=0 v(xdivn_b.xfft.s1)={vdd}
.ic v(xdiv2_b.z)=0

* forced start c: counter in state 6 with term high, so it loads twice
.ic v(xdivn_c.q2)={vdd} v(xdivn_c.q1)={vdd} v(xdivn_c.q0)=0 v(xdivn_c.term)={vdd}
.ic v(xdivn_c.xff2.s1)=0 v(xdivn_c.xff1.s1)=0 v(xdivn_c.xff0.s1)={vdd} v(xdivn_c.xfft.s1)=0
.ic v(xdiv2_c.z)={vdd}

* forced start e: counter in state 5
.ic v(xdivn_e.q2)={vdd} v(xdivn_e.q1)=0 v(xdivn_e.q0)={vdd} v(xdivn_e.term)=0
.ic v(xdivn_e.xff2.s1)=0 v(xdivn_e.xff1.s1)={vdd} v(xdivn_e.xff0.s1)=0 v(xdivn_e.xfft.s1)={vdd}

.option method=trap
.control
set num_threads=1
tran 10p 40n
let vh = v(half)[0]

* output period in input periods, two consecutive periods after 10 ns
meas tran a_r1 when v(out_a)=$&vh rise=1 from=10n
meas tran a_r2 when v(out_a)=$&vh rise=2 from=10n
meas tran a_r3 when v(out_a)=$&vh rise=3 from=10n
meas tran b_r1 when v(out_b)=$&vh rise=1 from=10n
meas tran b_r2 when v(out_b)=$&vh rise=2 from=10n
meas tran b_r3 when v(out_b)=$&vh rise=3 from=10n
meas tran c_r1 when v(out_c)=$&vh rise=1 from=10n
meas tran c_r2 when v(out_c)=$&vh rise=2 from=10n
meas tran c_r3 when v(out_c)=$&vh rise=3 from=10n
meas tran d_r1 when v(out_d)=$&vh rise=1 from=10n
meas tran d_r2 when v(out_d)=$&vh rise=2 from=10n
meas tran d_r3 when v(out_d)=$&vh rise=3 from=10n
meas tran e_r1 when v(out_e)=$&vh rise=1 from=1n
meas tran e_r2 when v(out_e)=$&vh rise=2 from=1n
meas tran f_r1 when v(dclk_f)=$&vh rise=1 from=10n
meas tran f_r2 when v(dclk_f)=$&vh rise=2 from=10n
meas tran f_f1 when v(dclk_f)=$&vh fall=1 from=f_r1
let ratio_1600_m8 = (a_r2 - a_r1)/0.625n
let ratio_1600_m8_next = (a_r3 - a_r2)/0.625n
let ratio_1600_m4 = (b_r2 - b_r1)/0.625n
let ratio_1600_m4_next = (b_r3 - b_r2)/0.625n
let ratio_2000_m8 = (c_r2 - c_r1)/0.5n
let ratio_2000_m8_next = (c_r3 - c_r2)/0.5n
let ratio_2000_m4 = (d_r2 - d_r1)/0.5n
let ratio_2000_m4_next = (d_r3 - d_r2)/0.5n
let ratio_800_m8 = (e_r2 - e_r1)/1.25n
let ratio_div2_300 = (f_r2 - f_r1)/3.3333n
let duty_div2_300_pct = 100*(f_f1 - f_r1)/(f_r2 - f_r1)

* delay from the input edge that launches an out edge
* The launching edges are the last divn clock edge before out and the last input edge before that one.
meas tran a_k when v(dclk_a)=$&vh rise=last from=5n to=$&a_r2
meas tran a_i when v(in_a)=$&vh rise=last from=5n to=$&a_k
meas tran b_k when v(dclk_b)=$&vh rise=last from=5n to=$&b_r2
meas tran b_i when v(in_b)=$&vh rise=last from=5n to=$&b_k
meas tran c_k when v(dclk_c)=$&vh rise=last from=5n to=$&c_r2
meas tran c_i when v(in_c)=$&vh rise=last from=5n to=$&c_k
meas tran d_k when v(dclk_d)=$&vh rise=last from=5n to=$&d_r2
meas tran d_i when v(in_d)=$&vh rise=last from=5n to=$&d_k
let delay_1600_m8_ps = (a_r2 - a_i)/1p
let delay_1600_m4_ps = (b_r2 - b_i)/1p
let delay_2000_m8_ps = (c_r2 - c_i)/1p
let delay_2000_m4_ps = (d_r2 - d_i)/1p

* supply current of chain e over one output period
meas tran e_iavg avg i(vsupe) from=$&e_r1 to=$&e_r2
let current_800_ua = -e_iavg/1u
let power_800_uw = current_800_ua*$&vh*2

print ratio_1600_m8 ratio_1600_m8_next ratio_1600_m4 ratio_1600_m4_next
print ratio_2000_m8 ratio_2000_m8_next ratio_2000_m4 ratio_2000_m4_next
print ratio_800_m8 ratio_div2_300 duty_div2_300_pct
print delay_1600_m8_ps delay_1600_m4_ps delay_2000_m8_ps delay_2000_m4_ps
print current_800_ua power_800_uw
.endc

.end
