* tyrstrobe ring oscillator: four pseudo-differential current-starved stages
.subckt ring vctrl vmid iring itrim iv2i trim_load band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss

* filter bypass polarity
xiload_n load_b trim_load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiload_p load_b trim_load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwire_load_b load_b vss 1f

* bias diodes on the current pins
* unit pfet w=4 l=0.5, 10 uA a unit at N = 16
* at l = 0.25 the tail's copy fell 12 % short at -40 C and 1 % at 125 C, because its drain sits 0.4 V below the diode's
* at l = 1 and four times the area the tail's copy moved less with temperature than the bias cancels, and the
* drift at N = 8 rose from 2.8 to 3.2 %; the tail's own flicker is a quarter of the tail noise at l = 0.5
xdring iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xdtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
cwire_iring iring vss 10f
cwire_itrim itrim vss 5f

* tail gate filter, 21 Mohm on about 15 pF (the tail's own gates and xcgr), near 500 Hz
* the bias's filter stops at its ring sink, so the sink, the diode and the bias's resistors reach this gate
* the resistor's own noise falls as 1/(R C^2) above the corner, so R is large; at 2.1 Mohm it was 61 % of the tail noise
* C is kept near the tail's own gates, because the diode charges it alone at power-up
xrg1 iring rg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg2 rg1 rg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg3 rg2 rg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg4 rg3 rg4 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg5 rg4 rg5 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg6 rg5 rg6 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg7 rg6 rg7 vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xrg8 rg7 gring vss sky130_fd_pr__res_xhigh_po_0p35 l=367
xcgr vdd gring vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16
xbgr_n iring trim_load gring vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgr_p iring load_b gring vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gring gring vss 10f

* the trim tail's gate is not filtered: on its 3.5 pF a 0.42 Mohm filter's own noise was 6 % of the tail noise,
* more than the trim path gave unfiltered, and a longer one would add a second pole beside the 10.5 us trim filter

* tail: 12.5 x (iring + itrim), the whole ring current at vctrl = vmid
xtring vring gring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=200 mult=200
xttrim vring itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50

* V2I tail, 20 uA from the bias's beta multiplier into xsdio, fixed over N
* the multiplier's current keeps gm of the pair, and so 2/gm beside R_deg, nearly constant over temperature
xsdio iv2i iv2i sdio vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* 10 kohm, 0.2 V, in five units of 2 kohm in series
xrsd1 sdio sd1 vss sky130_fd_pr__res_high_po w=1.41 l=6.26
xrsd2 sd1 sd2 vss sky130_fd_pr__res_high_po w=1.41 l=6.26
xrsd3 sd2 sd3 vss sky130_fd_pr__res_high_po w=1.41 l=6.26
xrsd4 sd3 sd4 vss sky130_fd_pr__res_high_po w=1.41 l=6.26
xrsd5 sd4 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.26
cwire_sdio sdio vss 2f
cwire_iv2i iv2i vss 5f

* sink gate filter, 0.84 Mohm on about 25 pF, near 8 kHz
* the gate's noise is common to both sinks and to xvsub, so it largely cancels in the ring; the filter
* takes out what mismatch leaves of it
xrs1 iv2i rs1 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xrs4 rs3 gsink vss sky130_fd_pr__res_high_po w=0.35 l=204.7
xcgs gsink vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xbgs_n iv2i trim_load gsink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgs_p iv2i load_b gsink vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gsink gsink vss 5f

* V2I pair current I0 = 200 uA a side, 1.75 x 0.4 V / R_deg, so the pair does not steer fully before 0.6 V off vmid
* l = 4 and sixteen times the first sinks' area, for the sinks' own flicker noise
xs1 src1 gsink ds1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
xs2 src2 gsink ds2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
* 1 kohm under each sink (0.2 V), two 2 kohm units, divides the sink's own noise current by about 3; the native pair leaves the room
xrds1 ds1 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.26 m=2 mult=2
xrds2 ds2 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.26 m=2 mult=2
cwire_ds1 ds1 vss 2f
cwire_ds2 ds2 vss 2f

* V2I pair, G = 1/(R_deg + 2/gm) with R_deg about 3.5 kohm
* native devices keep the sources above the sinks' saturation voltage down to vctrl = 0.5 V
* four units a side for their flicker noise, which led the V2I's own noise at one; the native bin stops at l = 0.5
xv1 v2i vctrl src1 vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xv2 v2d vmid src2 vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xrdeg src1 src2 vss sky130_fd_pr__res_high_po_0p35 l=2.5

* V2I output, 2.5 x the vctrl side into the ring supply
* low-threshold pfets at 2.5 uA a unit hold v2i near 1.3 V, so the native device stays saturated up to
* vctrl = 1.3 V; a pfet_01v8 diode held v2i near 0.95 V and the gain flattened above 1.1 V
* l = 1, because at l = 0.5 the output's current moved with the ring supply and with temperature far more than
* the sink's, and the common part no longer cancelled (23.5 % drift at N = 8)
xvdio v2i v2i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=80 mult=80
xvout vring v2i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=200 mult=200
* the vmid side drains into a copy of the diode, so both native devices see the same drain voltage
* with its drain on vdd the pair split unevenly at vmid, and the V2I gave 0.28 to 0.71 mA over -40 to 125 C
xvdum v2d v2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=80 mult=80

* common part out: xvsub sinks 2.5 x I0 from the ring supply, so the V2I adds only 2.5 x (I1 - I0)
* the tail then carries the ring's whole current at vmid, and each N keeps its band and its temperature law
xvsub vring gsink dsub vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=50 mult=50
xrdsub dsub vss vss sky130_fd_pr__res_high_po w=1.41 l=6.26 m=5 mult=5
cwire_dsub dsub vss 5f

* no decoupling on vring, so the supply node follows the tail current
cwire_vring vring vss 30f
cwire_v2i v2i vss 10f
cwire_v2d v2d vss 10f
cwire_src1 src1 vss 5f
cwire_src2 src2 vss 5f

* stages, stage 0 takes the crossed pair
x0 n3 p3 p0 n0 band3 band2 band1 band0 vring vdd vss ring_stage
x1 p0 n0 p1 n1 band3 band2 band1 band0 vring vdd vss ring_stage
x2 p1 n1 p2 n2 band3 band2 band1 band0 vring vdd vss ring_stage
x3 p2 n2 p3 n3 band3 band2 band1 band0 vring vdd vss ring_stage
.ends ring

* one delay cell: two starved inverters, a weak cross-coupled pair, a band bank on each output
.subckt ring_stage ip in op on band3 band2 band1 band0 vring vdd vss
xpp op in vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11
xnp op in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11
xpn on ip vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11
xnn on ip vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11

* latch
xlpp op on vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xlnp op on vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xlpn on op vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xlnn on op vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

xbp op band3 band2 band1 band0 vdd vss ring_bank
xbn on band3 band2 band1 band0 vdd vss ring_bank

cwire_op op vss 6f
cwire_on on vss 6f
.ends ring_stage

* binary MIM bank, each unit switched to vss by an nfet scaled with its capacitor
.subckt ring_bank node band3 band2 band1 band0 vdd vss
xc0 node s0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.35
xc1 node s1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=4.7
xc2 node s2 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xc3 node s3 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=9.4
xs0 s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=1 mult=1
xs1 s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xs2 s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
xs3 s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* plate pull-ups: an off unit's bottom plate is held at vdd by a pfet that its own band bit turns off with the
* switch on, so the switch's junction stays reverse biased through the swing and nothing rectifies
* w=0.42 l=1: tens of kohm, many times the 88 fF unit's 2.3 kohm reactance at 800 MHz, so an off unit stays
* off; its plate settles within about 40 ns of a band change. At l=0.15 it settled in 6 ns, but band 6 at
* the typical corner fell from 801 to 760 MHz, as the stronger channel partly switched the off units in
xk0 s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1 s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_bank
