* refbuf: reference receiver
.subckt refbuf in out vdd vss

* input stage
* small so the 50 ohm line sees about 3 fF
xm1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xm1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
cwire_mid mid vss 1f

* output stage
* about 20 fF of load (pfd ref, kit inverter, wire), so a fanout near 4
xm2n out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends refbuf
