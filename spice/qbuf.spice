* tyrstrobe quadrature buffer: ring pair to CMOS clock, with bypass and standby
.subckt qbuf inp inn ref bypass standby out vdd vss

* mode decode
xisb standby run vdd vss qbuf_inv wp=1 wn=0.5
xsel bypass standby sel_ring vdd vss qbuf_nor2 wp=2 wn=0.5

* level shift and ring select
xfront inp inn run sel_ring x vdd vss qbuf_front

* ref select and output, a NAND wide enough for the clkbuf_8 and 50 fF of wire
xnref ref bypass run y vdd vss qbuf_nand3 wp=2 wn=3
xnout x y out vdd vss qbuf_nand2 wp=8 wn=8

cwire_y y vss 1f
.ends qbuf

* mirror level shifter and ring-select NAND
* x is high while inn is high, and sel low holds it high
.subckt qbuf_front inp inn run sel x vdd vss

* Input pair at 8/0.15: its threshold offset moves the output edge most, about 0.4 ps/mV, so this
* area sets much of the quadrature spread. Wider loads the ring more.
xna a inp foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1
xnb b inn foot vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1
xnf foot run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 mult=1

* The pull-up of b is a copy of the current that inp draws through the diode on a, so the switch
* point is where the two input currents cross, at any ring swing, and no ratio against a pfet driven
* from the full supply sets it. l = 0.3 for the mirror's matching, w = 4 for the pair's current.
xpa a a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1

* The follower on a lifts the diode as inn rises, so the mirror lets go of b before nb pulls it down.
* The follower on b lifts it from inp ahead of the mirror's current.
xfa vdd inn a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1
xfb vdd inp b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 mult=1

* standby parks both sides high
xpsa a run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xpsb b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1

* Strong pull-down and weak pull-up set a low threshold that catches the rise of b early;
* this ratio trims the duty cycle.
xnx b sel x vdd vss qbuf_nand2 wp=1.6 wn=4

cwire_a a vss 1f
cwire_b b vss 1f
cwire_foot foot vss 1f
cwire_x x vss 2f
.ends qbuf_front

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

.subckt qbuf_nand3 a b c y vdd vss wp=1 wn=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends qbuf_nand3

.subckt qbuf_nor2 a b y vdd vss wp=2 wn=0.5
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends qbuf_nor2
