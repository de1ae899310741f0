* tyrstrobe bias: beta multiplier, N legs, trim DAC with RC filter, window ladder, vctrl preset
.subckt bias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby preset1 preset0
+ vctrl vc1 ipump iring itrim vhi vmid vlo vdd vss

* logic polarities
xistby standby stby_b vdd vss bias_inv
xinsel0 n_sel0 nsel0_b vdd vss bias_inv
xinsel1 n_sel1 nsel1_b vdd vss bias_inv
xinsel2 n_sel2 nsel2_b vdd vss bias_inv
xitrim0 trim0 trim0_b vdd vss bias_inv
xitrim1 trim1 trim1_b vdd vss bias_inv
xitrim2 trim2 trim2_b vdd vss bias_inv
xitrim3 trim3 trim3_b vdd vss bias_inv
xitrim4 trim4 trim4_b vdd vss bias_inv
xitrim5 trim5 trim5_b vdd vss bias_inv
xiload trim_load load_b vdd vss bias_inv

* beta multiplier, 2 uA at typical
* K = 4; rs sets the current, long devices keep the supply dependence low
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmn2 vbp vbn nrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xrs nrs vss vss sky130_fd_pr__res_high_po w=0.35 l=27.8
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
cwire_vbp vbp vss 10f
cwire_vbn vbn vss 5f
cwire_nrs nrs vss 3f

* start-up
* su is high while vbn is low and lets the injector drag vbp towards vbn
* the sense device is twice mn1, so su falls long before mn1 reaches its current
* four l = 7.5 pull-ups in series, because the kit's pfet bin above l = 8 fails at ss and -40 C
xsu_pu1 su standby supu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu2 supu1 standby supu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu3 supu2 standby supu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu4 supu3 standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pd su vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xsu_inj vbp su sinj vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_blk sinj stby_b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_sinj sinj vss 1f

* the pull-up alone is too slow at power-up: the supply ramp kicks su high through this cap
xcsu su vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwire_su su vss 2f

* N legs: 8 fixed units plus 2, 4 and 8 switched, 1 uA a unit
* each switch is scaled with its leg so that every unit sees the same drain voltage
xleg_f lf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xsw_f vbnn vss lf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=8
xleg_0 l0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xsw_0 vbnn nsel0_b l0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2
xleg_1 l1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xsw_1 vbnn nsel1_b l1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4
xleg_2 l2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xsw_2 vbnn nsel2_b l2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=8
cwire_lf lf vss 2f
cwire_l0 l0 vss 2f
cwire_l1 l1 vss 2f
cwire_l2 l2 vss 2f

* N-scaled reference, 0.1 x N uA a unit
xmnn vbnn vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
cwire_vbnn vbnn vss 20f

* pump and ring sinks
xout_pump ipump vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=36
xout_ring iring vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100
cwire_ipump ipump vss 10f
cwire_iring iring vss 10f

* trim DAC reference, 1.6 x N uA into 25 units
xdac_ref vbpt vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdac_dio vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25
cwire_vbpt vbpt vss 10f

* binary DAC legs, 64 x N nA a unit, summed in the diode at vtr
xdac0 d0 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xdsw0 vtr trim0_b d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xdac1 d1 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xdsw1 vtr trim1_b d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xdac2 d2 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xdsw2 vtr trim2_b d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xdac3 d3 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xdsw3 vtr trim3_b d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xdac4 d4 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdsw4 vtr trim4_b d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xdac5 d5 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xdsw5 vtr trim5_b d5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
cwire_d0 d0 vss 1f
cwire_d1 d1 vss 1f
cwire_d2 d2 vss 1f
cwire_d3 d3 vss 2f
cwire_d4 d4 vss 3f
cwire_d5 d5 vss 5f

* DAC sum diode, 8 x the output so that the filter cap loads fast with trim_load high
xtdio vtr vtr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
cwire_vtr vtr vss 15f

* trim filter on the output gate, tau = 10.5 us at typical
* 10.5 rather than 10 so the fast corner (R and C low, -40 C) stays near 7.6 us
xrf1 vtr rf1 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrf10 rf9 vtf vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xcf vtf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cwire_vtf vtf vss 10f

* filter bypass while trim_load is high
xbyp_n vtr trim_load vtf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyp_p vtr load_b vtf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim sink
xout_trim itrim vtf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
cwire_itrim itrim vss 5f

* standby: every mirror gate to its off rail
xoff_vbp vbp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vbn vbn standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* su waits high in standby, so the bias restarts at once when standby falls
xoff_su su stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vbnn vbnn standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbpt vbpt stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vtr vtr standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vtf vtf standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window ladder, 18 equal units of 250 ohm (8:1:1:8), taps follow vdd
* 4.5 kohm in all, so a tap moves the 45 pF of vc1 by 100 mV and settles to 5 mV within 0.2 us
xlad1 vdd lt1 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad2 lt1 lt2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad3 lt2 lt3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad4 lt3 lt4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad5 lt4 lt5 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad6 lt5 lt6 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad7 lt6 lt7 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad8 lt7 vhi vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad9 vhi vmid vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad10 vmid vlo vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad11 vlo lb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad12 lb1 lb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad13 lb2 lb3 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad14 lb3 lb4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad15 lb4 lb5 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad16 lb5 lb6 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad17 lb6 lb7 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad18 lb7 lfoot vss sky130_fd_pr__res_high_po w=1.41 l=3.13 m=4 mult=4
xlad_foot lfoot stby_b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
xctap_hi vhi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xctap_mid vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xctap_lo vlo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cwire_vhi vhi vss 20f
cwire_vmid vmid vss 20f
cwire_vlo vlo vss 20f

* preset decode: 01 vlo, 10 vmid, 11 vhi
* standby opens every switch, because the unpowered ladder would pull vctrl to vdd
xip1 preset1 p1_b vdd vss bias_inv
xip0 preset0 p0_b vdd vss bias_inv
xdlo p1_b preset0 stby_b sel_lo_b vdd vss bias_nand3
xdmid preset1 p0_b stby_b sel_mid_b vdd vss bias_nand3
xdhi preset1 preset0 stby_b sel_hi_b vdd vss bias_nand3
xilo sel_lo_b sel_lo vdd vss bias_inv
ximid sel_mid_b sel_mid vdd vss bias_inv
xihi sel_hi_b sel_hi vdd vss bias_inv

* preset switches, vctrl and vc1 side by side
* vc1 is preset directly, because through the 25 kohm filter resistor it took 3 to 5 us
xpre_lo_n vctrl sel_lo vlo vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre_lo_p vctrl sel_lo_b vlo vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre_mid_n vctrl sel_mid vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre_mid_p vctrl sel_mid_b vmid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre_hi_n vctrl sel_hi vhi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre_hi_p vctrl sel_hi_b vhi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre1_lo_n vc1 sel_lo vlo vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre1_lo_p vc1 sel_lo_b vlo vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre1_mid_n vc1 sel_mid vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre1_mid_p vc1 sel_mid_b vmid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre1_hi_n vc1 sel_hi vhi vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpre1_hi_p vc1 sel_hi_b vhi vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire_vctrl vctrl vss 10f
cwire_vc1 vc1 vss 10f
.ends bias

* inverter
.subckt bias_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_y y vss 1f
.ends bias_inv

* three-input nand
.subckt bias_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_y y vss 1f
.ends bias_nand3
