* two-stage ring for the noise deck tests
.subckt ring_stage ip in op on vring vss
xpp op in vring vring sky130_fd_pr__pfet_01v8 w=4 l=0.15
xnp op in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends ring_stage

.subckt ring vctrl iring p0 p1 n0 n1
+ vdd vss
xtring vring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 mult=8
x0 n1 p1 p0 n0 vring vss ring_stage
x1 p0 n0 p1 n1 vring vss ring_stage
.ends ring
