* tyrstrobe ring oscillator: four pseudo-differential current-starved stages
.subckt ring vctrl vmid iring itrim band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd vss

* bias diodes on the current pins
* unit pfet w=4 l=0.5, 10 uA a unit at N = 16
* at l = 0.25 the tail's copy fell 12 % short at -40 C and 1 % at 125 C, because its drain sits 0.4 V below the diode's
xdring iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xdtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* tail: 7.5 x (iring + itrim); the V2I mirror adds 5 x I0 on top
xtring vring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=120 mult=120
xttrim vring itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30 mult=30

* V2I pair current I0 = iring + itrim per side
xsring vsink iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xstrim vsink itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xsdio vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
xs1 src1 vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
xs2 src2 vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12

* V2I pair, G = 1/(R_deg + 2/gm) with R_deg about 6 kohm
* native devices keep the sources above the sinks' saturation voltage down to vctrl = 0.5 V
* l = 0.65: at l = 0.5 the threshold rose as the vctrl side's drain voltage fell, and the V2I's gain fell by a
* quarter from vctrl = 0.6 to 1.2 V; at l = 0.65 by a tenth. Four fingers keep the sources within 0.1 V of
* those at l = 0.5, so the sinks keep their headroom at vctrl = 0.5 V
xv1 v2i vctrl src1 vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.65 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xv2 v2d vmid src2 vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.65 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
* sets K_vco near 150 MHz/V with the 4.5 x mirror below
xrdeg src1 src2 vss sky130_fd_pr__res_high_po_0p35 l=6.3

* V2I output, 4.5 x the vctrl side into the ring supply
* a low-threshold diode at 2 to 4 uA a unit holds v2i at 1.2 to 1.3 V, so the vctrl side stays saturated
* up to 1.3 V; the l = 0.3 pfet_01v8 diode held it near 0.9 V, and K_vco at 1.2 V fell to a fifth of that at 0.9 V
* l = 0.7, twice the device's minimum; 40 units settle a 0.8 V step of vctrl as fast as before (89 % after
* 4 ns at N = 8), where 80 units at l = 1 reached 53 %
xvdio v2i v2i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
* 180 units rather than 200 give the former current at vmid, so the band plan stays
xvout vring v2i vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=180 mult=180
* the vmid side drains into a copy of the diode, so both native devices see the same drain voltage
* with its drain on vdd the pair split unevenly at vmid, and the V2I gave 0.28 to 0.71 mA over -40 to 125 C
xvdum v2d v2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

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
