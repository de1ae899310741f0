* tyrstrobe quadrature buffer: ring pair to CMOS clock, with bypass and standby
.subckt qbuf inp inn ref bypass standby out vdd vss

* mode decode
xisb standby run vdd vss qbuf_inv wp=1 wn=0.5
xsel bypass standby sel_ring vdd vss qbuf_nor2 wp=2 wn=0.5

* level shift and ring select
xfront inp inn run sel_ring x xdum vdd vss qbuf_front

* ref select and output, a NAND wide enough for the clkbuf_8 and 50 fF of wire
xnref ref bypass run y vdd vss qbuf_nand3 wp=2 wn=3
xnout x y out vdd vss qbuf_nand2 wp=8 wn=8

* the dummy side carries the same gate load as x, so a and b switch alike
xcxp vdd xdum vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1
xcxn vss xdum vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 mult=1

cwire_y y vss 1f
.ends qbuf

* AC-coupled level shifter and ring-select NAND
* x is high while inn is high, and sel low holds it high
.subckt qbuf_front inp inn run sel x xdum vdd vss

* each side couples one ring node onto a self-biased inverter, so its trip point meets the ring's swing
* whatever the ring's common mode and the corner's thresholds
xsa inp ga a run vdd vss qbuf_side
xsb inn gb b run vdd vss qbuf_side

* standby parks both sides high, which turns the inverters off through their feedback
xpsa a run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1
xpsb b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 mult=1

* The pull-up to pull-down ratio sets the duty cycle: wp = 1 gave 54.9 % and 1.5 gave 49.8 % at typical.
* The dummy gate loads a like b.
xnx b sel x vdd vss qbuf_nand2 wp=1.4 wn=1
xndum a sel xdum vdd vss qbuf_nand2 wp=1.4 wn=1

cwire_a a vss 1f
cwire_b b vss 1f
cwire_ga ga vss 0.5f
cwire_gb gb vss 0.5f
cwire_x x vss 2f
cwire_xdum xdum vss 2f
.ends qbuf_front

* one side: coupling capacitor, inverter with a footer for standby, feedback resistor to its trip point
.subckt qbuf_side in g y run vdd vss

* 50 fF, about five times the inverter's gate with its Miller share, so 80 % of the swing reaches g
xcc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* small inverter: a fast edge into one NAND gate at about 0.25 mW a qbuf, crossbar current included
xp y g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xn y g foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 mult=1
* footer twice the nfet, so it takes little of the pull-down
xnf foot run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1

* 56 kohm: the input settles within a few ns of a kick or of standby's end. At 200 kohm the qbuf bench's
* duty was still 44 to 55 % 14 ns after its kick. At 200 MHz g relaxes to the trip point within a half
* cycle, so the output switches as the ring's edge begins rather than at its crossing.
xrf y g vss sky130_fd_pr__res_high_po w=0.35 l=60
cwire_foot foot vss 0.5f
.ends qbuf_side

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
