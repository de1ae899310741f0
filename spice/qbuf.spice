* tyrstrobe quadrature buffer: ring pair to CMOS clock, with bypass and standby
.subckt qbuf inp inn ref bypass standby out vdd vss

* mode decode
xisb standby standby_b vdd vss qbuf_inv wp=1 wn=0.5
xibp bypass bypass_b vdd vss qbuf_inv wp=1 wn=0.5
xselr bypass standby sel_ring vdd vss qbuf_nor2 wp=2 wn=0.5
xself bypass_b standby sel_ref vdd vss qbuf_nor2 wp=2 wn=0.5

* level shift: the ring swings between vss and its starved supply, so only nfets see it
xna a inp foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xnb b inn foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xnf foot standby_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
xpa a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=1
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=1

* standby parks both sides high
xpsa a standby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xpsb b standby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* two cross-coupled inverter levels restore the crossing point, which sets the duty cycle
xia1 a a1 vdd vss qbuf_inv wp=2 wn=1
xib1 b b1 vdd vss qbuf_inv wp=2 wn=1
xla1 a1 b1 vdd vss qbuf_inv wp=0.6 wn=0.42
xlb1 b1 a1 vdd vss qbuf_inv wp=0.6 wn=0.42
xia2 a1 a2 vdd vss qbuf_inv wp=3 wn=1.5
xib2 b1 b2 vdd vss qbuf_inv wp=3 wn=1.5
xla2 a2 b2 vdd vss qbuf_inv wp=1 wn=0.5
xlb2 b2 a2 vdd vss qbuf_inv wp=1 wn=0.5

* mux, a dummy gate keeps the two sides loaded alike
xnring b2 sel_ring x vdd vss qbuf_nand2 wp=1.75 wn=2.5
xndum a2 sel_ring xdum vdd vss qbuf_nand2 wp=1.75 wn=2.5
xnref ref sel_ref y vdd vss qbuf_nand2 wp=2 wn=2
xnor x y z vdd vss qbuf_nand2 wp=3.7 wn=3

* driver for a clkbuf_8 and 50 fF of wire
xid1 z zb vdd vss qbuf_inv wp=2.85 wn=1.65
xid2 zb out vdd vss qbuf_inv wp=10.5 wn=4.75

cwire_a a vss 1f
cwire_b b vss 1f
cwire_x x vss 1f
cwire_z z vss 1f
cwire_zb zb vss 2f
.ends qbuf

.subckt qbuf_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends qbuf_inv

.subckt qbuf_nand2 a b y vdd vss wp=1 wn=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends qbuf_nand2

.subckt qbuf_nor2 a b y vdd vss wp=2 wn=0.5
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends qbuf_nor2
