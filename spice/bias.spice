* tyrstrobe bias: beta multiplier, N legs, trim DAC with RC filter, window ladder, vctrl preset
* standby turns every current off; bypass turns off the N-scaled part (ring, pump and trim currents) and keeps
* the references, the ladder and the presets, so that vctrl can be held at vmid
.subckt bias n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby bypass preset1 preset0
+ vctrl vc1 ipump iring itrim vhi vmid vlo vdd vss

* logic polarities
xistby standby stby_b vdd vss bias_inv
* part_on is high while the N-scaled part runs, in neither standby nor bypass, and part_off is its complement
xibyp bypass byp_b vdd vss bias_inv
xpart_off stby_b byp_b vdd part_off vdd vss bias_nand3
xpart_on part_off part_on vdd vss bias_inv
* a leg's switch closes only while its bit is set and the part runs
xinsel0 n_sel0 part_on vdd nsel0_b vdd vss bias_nand3
xinsel1 n_sel1 part_on vdd nsel1_b vdd vss bias_nand3
xinsel2 n_sel2 part_on vdd nsel2_b vdd vss bias_nand3
xitrim0 trim0 trim0_b vdd vss bias_inv
xitrim1 trim1 trim1_b vdd vss bias_inv
xitrim2 trim2 trim2_b vdd vss bias_inv
xitrim3 trim3 trim3_b vdd vss bias_inv
xitrim4 trim4 trim4_b vdd vss bias_inv
xitrim5 trim5 trim5_b vdd vss bias_inv
xiload trim_load load_b vdd vss bias_inv

* beta multiplier, 8 uA at typical, rising with temperature
* K = 4; rs sets the current, long devices keep the supply dependence and the flicker noise low
* 8 uA rather than 2, at the same current density, so that the mirror gates it drives settle at power-up
* w = l = 2 rather than 4: the same W/L with a quarter of the gate on vbn, which took 700 ns to charge at ss and -40 C
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xmn2 vbp vbn nrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xrs nrs vss vss sky130_fd_pr__res_high_po w=0.35 l=27.8 m=4 mult=4
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
cwire_vbp vbp vss 10f
cwire_vbn vbn vss 5f
cwire_nrs nrs vss 3f

* start-up
* su is high while vbn is low and lets the injector drag vbp towards vbn
* the sense device, half of mn1, still sinks far more than the pull-up at the working vbn, so su falls long before
* mn1 reaches its current
* four l = 7.5 pull-ups in series, because the kit's pfet bin above l = 8 fails at ss and -40 C
xsu_pu1 su standby supu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu2 supu1 standby supu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu3 supu2 standby supu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu4 supu3 standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pd su vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* w = 1, l = 0.5: at l = 2 the multiplier left standby in 720 ns at ss and -40 C
xsu_inj vbp su sinj vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_blk sinj stby_b vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_sinj sinj vss 1f

* the pull-up alone is too slow at power-up: the supply ramp kicks su high through this cap
xcsu su vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwire_su su vss 2f

* falling reference, I = vgs(xcm1)/R, 9.4 uA at typical
* res_generic_nd for its +0.14 %/K, which steepens the fall of vgs/R
* 9.4 uA rather than 2.35, at the same current density, so that vgs keeps its temperature law and the copies settle
* at power-up
xcm1 cb ca vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 mult=64
xcm2 vcp cb ca vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
* short pfets here, because with vgs(xcm1) and xcm2 below them a longer vsg leaves no room at ss, 1.71 V and -40 C
xcp1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
xcp2 cb vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
xcr ca vss vss sky130_fd_pr__res_generic_nd w=0.5 l=215
cwire_vcp vcp vss 10f
cwire_cb cb vss 5f
* 3.2 pF on cb slows the loop's own feedback, without which it settled into a 1 us relaxation cycle after start-up
xccomp cb vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cwire_ca ca vss 5f

* half a copy of xcm1 hands the falling current to long pfets, whose copies stay accurate up to 125 C
* diode and legs at w = 1: vcq slews from vdd on leaving standby, and at w = 4 its 2.7 pF took 500 ns
xcq_snk vcq ca vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32 mult=32
xcq_dio vcq vcq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
cwire_vcq vcq vss 10f

* start-up of the falling reference: cs is high while ca is low and lifts cb, which turns xcm2 on
* the sense device, a quarter of xcm1, sinks far more than the pull-up at the working ca, so cs falls long before xcm1
* reaches its current; with four units the pull-up won at ff and 125 C and the injector kept feeding cb
* pulling vcp down instead starved xcm2 and held a second state at ss and -40 C
xcs_pu1 cs standby cspu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_pu2 cspu1 standby cspu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_pu3 cspu2 standby cspu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_pu4 cspu3 standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_pd cs ca vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 mult=16
* native follower and a pfet block, because cb works at 1.33 V at ss and -40 C, above what an nfet follower
* reaches from vdd
xcs_inj vdd cs csi vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs_blk cb standby csi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs_kick cs vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* cs clamped at a copy of xcm2 over xcm1, so the follower stops near cb's working level; unclamped, it drove cb
* past it at ff and 125 C, and the reference overshot, fell back to zero and restarted 0.5 us later
* the clamp's foot opens in standby, where cs waits at vdd
xcl_a cs cs cl1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl_b cl1 cl1 cl2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcl_sw cl2 stby_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_cs cs vss 2f
cwire_csi csi vss 1f

* cold booster: vbxc carries the falling current less the beta multiplier's, zero above room temperature at typical
* the ring wants more current than a straight line at the cold end
* diode and legs at w = 0.5, l = 1, so the node carries a sixteenth of the gate it had at w = 4, l = 2; at 27 C its
* current is near zero, and the larger gate crept for 2 us after standby
xbc_src vbxc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xbc_snk vbxc ca vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=28 mult=28
xbc_dio vbxc vbxc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=16 mult=16
cwire_vbxc vbxc vss 5f

* ring legs in N steps, mixed from the falling current (0.52 uA a device at typical), the beta
* multiplier's (0.65 uA) and the cold booster's, so that the ring's frequency at fixed codes holds over temperature
* each leg has its diode's size, so the mix keeps its ratios
* the fixed legs (N = 8) carry half a rising unit and xrsnk_f takes 0.4 of one out of them
* switches of l = 0.5, because at l = 0.15 the off legs leaked up to 10 % of the N = 8 current into vbnn at ff and 125 C
xrleg_fb rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrleg_fc rf vcq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15
xrleg_fx rf vbxc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=23 mult=23
xrsw_f vbnn part_off rf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=8 mult=8
xrsnk_f vbnn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78
xrleg_0b r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrleg_0c r0 vcq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
xrleg_0x r0 vbxc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=2 mult=2
xrsw_0 vbnn nsel0_b r0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 mult=2
xrleg_1b r1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
xrleg_1c r1 vcq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xrleg_1x r1 vbxc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=5 mult=5
xrsw_1 vbnn nsel1_b r1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4 mult=4
xrleg_2b r2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xrleg_2c r2 vcq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 mult=9
xrleg_2x r2 vbxc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 m=11 mult=11
xrsw_2 vbnn nsel2_b r2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=8 mult=8
cwire_rf rf vss 2f
cwire_r0 r0 vss 2f
cwire_r1 r1 vss 2f
cwire_r2 r2 vss 2f

* N-scaled reference, 0.1 x N uA a unit, for the ring, the pump and the trim DAC
xmnn vbnn vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10
cwire_vbnn vbnn vss 20f

* ring sink gate filtered at 9 kHz against the references' flicker noise (2.1 Mohm, 8.5 pf)
* trim_load bypasses the resistor, so the bias still starts within 1 us
* w = 8 switches: at ss and -40 C vbnn sits at 0.8 V, where the w = 1 pair barely conducted and the 8.5 pF lagged
* by 1 us; half-size dummies on vbnr take back their channel charge when trim_load falls
xrg1 vbnn rg1 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg5 rg4 rg5 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg6 rg5 rg6 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg7 rg6 rg7 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg8 rg7 rg8 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg9 rg8 rg9 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrg10 rg9 vbnr vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xcg vss vbnr vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10
xrbyp_n vbnn trim_load vbnr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrbyp_p vbnn load_b vbnr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdum_n vbnr load_b vbnr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdum_p vbnr trim_load vbnr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vbnr vbnr vss 10f

* start-up of the ring sink: ns is high while vbnn is low and lets a follower charge the filter gate
* the sense device, four of xmnn's units, sinks far more than the pull-up well below the working vbnn at N = 8
* the pull-ups match su's, and the kick holds ns high through the supply ramp
xns_pu1 ns standby nspu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns_pu2 nspu1 standby nspu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns_pu3 nspu2 standby nspu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns_pu4 nspu3 standby vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns_pd ns vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xns_inj vdd ns nsi vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns_blk nsi part_on vbnn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns_kick ns vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwire_ns ns vss 2f
cwire_nsi nsi vss 1f

* pump and ring sinks
* I_cp = 2.5 x N uA rather than 3.6, because the detector and pump's gain near zero phase is 1.4 to 1.9
* The pump mirrors the ring's own reference, unfiltered, so that I_cp falls with temperature as the ring's current
* does. On the beta multiplier it rose instead, and the slow corner at 125 C got the widest loop.
xout_pump ipump vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 mult=25
xout_ring iring vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100 mult=100
cwire_ipump ipump vss 10f
cwire_iring iring vss 10f

* trim DAC reference, 1.6 x N uA into 25 units
xdac_ref vbpt vbnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xdac_dio vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 mult=25
cwire_vbpt vbpt vss 10f
* while ns is high the DAC gate is pulled down, so the DAC does not wait for vbpt to slew from vdd behind 4 pF
xtp_pd vbpt ns tpd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp_blk tpd part_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_tpd tpd vss 1f

* thermometer decode of trim5..trim3, on_b<k> low while the top three bits count k or more
xdec_any43 trim4_b trim3_b vdd trim43_any vdd vss bias_nand3
xdec_both43 trim4 trim3 vdd trim43_both_b vdd vss bias_nand3
xdec_on1 trim5_b trim4_b trim3_b on1 vdd vss bias_nand3
xdec_on1_b on1 on_b1 vdd vss bias_inv
xdec_on2 trim5_b trim4_b vdd on2 vdd vss bias_nand3
xdec_on2_b on2 on_b2 vdd vss bias_inv
xdec_on3 trim5_b trim43_both_b vdd on3 vdd vss bias_nand3
xdec_on3_b on3 on_b3 vdd vss bias_inv
xdec_on5_b trim5 trim43_any vdd on_b5 vdd vss bias_nand3
xdec_on6_b trim5 trim4 vdd on_b6 vdd vss bias_nand3
xdec_on7_b trim5 trim4 trim3 on_b7 vdd vss bias_nand3

* DAC units, 64 x N nA each, summed in the diode at vtr
* binary for the low three bits and seven equal groups of 8 for the top three, so a carry changes at most 15 units
* l = 6 for matching: at a fixed current the mismatch falls with length and hardly with width
* each switch is scaled with its leg so that every unit sees the same drain voltage
xdac0 d0 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsw0 vtr trim0_b d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac1 d1 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xdsw1 vtr trim1_b d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
xdac2 d2 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xdsw2 vtr trim2_b d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
xdac_g1 dg1 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g1 vtr on_b1 dg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xdac_g2 dg2 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g2 vtr on_b2 dg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xdac_g3 dg3 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g3 vtr on_b3 dg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xdac_g4 dg4 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g4 vtr trim5_b dg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xdac_g5 dg5 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g5 vtr on_b5 dg5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xdac_g6 dg6 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g6 vtr on_b6 dg6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xdac_g7 dg7 vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xdsw_g7 vtr on_b7 dg7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
cwire_d0 d0 vss 1f
cwire_d1 d1 vss 1f
cwire_d2 d2 vss 2f
cwire_dg1 dg1 vss 3f
cwire_dg2 dg2 vss 3f
cwire_dg3 dg3 vss 3f
cwire_dg4 dg4 vss 3f
cwire_dg5 dg5 vss 3f
cwire_dg6 dg6 vss 3f
cwire_dg7 dg7 vss 3f

* DAC sum diode, 8 x the output so that the filter cap loads fast with trim_load high
* self-cascoded like the output, so that both lower devices sit at the same drain voltage at every code
xtdio vts vtr vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xtdio_top vtr vtr vts vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
cwire_vtr vtr vss 15f
cwire_vts vts vss 5f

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
* w = 4 for the cold corner, as in the ring sink's bypass, with half-size dummies on vtf
xbyp_n vtr trim_load vtf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbyp_p vtr load_b vtf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbdum_n vtf load_b vtf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdum_p vtf trim_load vtf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim sink, self-cascoded
* a plain mirror's ratio moved by 11 % over the codes, because its drain sat up to 0.7 V above the diode's
xout_trim tos vtf vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xout_trim_top itrim vtf tos vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
cwire_tos tos vss 2f
cwire_itrim itrim vss 5f

* standby: every mirror gate to its off rail; bypass: those of the N-scaled part (part_off high)
xoff_vbp vbp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vbn vbn standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* su and ns wait high in standby (ns in bypass too), so the bias restarts at once when either falls
xoff_su su stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_ns ns part_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vbnn vbnn part_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbnr vbnr part_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vcp vcp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vcq vcq stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_cb cb standby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_cs cs stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vbpt vbpt part_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff_vtr vtr part_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vtf discharges through vtr, so in operation this switch has no voltage across it and leaks nothing into the filter
xoff_vtf vtf part_off vtr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
