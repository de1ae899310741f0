* tyrstrobe analog top

.subckt tyrstrobe_analog ref_in n_sel2 n_sel1 n_sel0 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset1 preset0 pump_en bypass
+ clk0 clk90 clk180 clk270 ref_clk fb_clk cmp_hi cmp_lo vdd vss

* reference path
xrefbuf ref_in ref vdd vss refbuf
xrefinv ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_2

* detector, pump and filter
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb ipump pump_en vctrl vdd vss cp
xlpf vctrl vc1 vss lpf

* oscillator
xring vctrl vmid iring itrim band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss ring

* output phases
xq0 p0 n0 ref bypass standby clk0 vdd vss qbuf
xq90 p2 n2 ref bypass standby clk90 vdd vss qbuf
xq180 n0 p0 refb bypass standby clk180 vdd vss qbuf
xq270 n2 p2 refb bypass standby clk270 vdd vss qbuf

* feedback tap and its matched dummy on the odd stages
xqfb p1 n1 vss vss standby ring_clk vdd vss qbuf
xqdummy p3 n3 vss vss standby dummy_clk vdd vss qbuf
cwire_dummy dummy_clk vss 4f

* feedback dividers
xdiv2 ring_clk half halfb vdd vss div2
xdivn half n_sel2 n_sel1 n_sel0 fb vdd vss divn

* band tracking comparator, sampled at the falling reference edge
xwincmp vctrl vhi vlo refb cmp_hi cmp_lo vdd vss wincmp

* bias, trim DAC and window levels
xbias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby bypass preset1 preset0
+ vctrl vc1 ipump iring itrim vhi vmid vlo vdd vss bias

* clocks to the logic
xrefout refb vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_2
xfbout fb vss vss vdd vdd fb_clkb sky130_fd_sc_hd__inv_2
xfbout2 fb_clkb vss vss vdd vdd fb_clk sky130_fd_sc_hd__inv_2

* wire loads, estimated from the floorplan
cwire_ref ref vss 12f
cwire_refb refb vss 20f
cwire_fb fb vss 12f
cwire_vctrl vctrl vss 30f
cwire_ring_clk ring_clk vss 8f
cwire_half half vss 6f
cwire_ipump ipump vss 25f
cwire_iring iring vss 25f
cwire_itrim itrim vss 25f
cwire_vhi vhi vss 15f
cwire_vlo vlo vss 15f
cwire_vmid vmid vss 15f
cwire_up up vss 4f
cwire_upb upb vss 4f
cwire_dn dn vss 4f
cwire_dnb dnb vss 4f
cwire_cmp_hi cmp_hi vss 6f
cwire_cmp_lo cmp_lo vss 6f
.ends tyrstrobe_analog
