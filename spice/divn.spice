* divn: static divide by M = 4 + n_sel, output retimed on the input clock

* gates for the divider; pfets at twice the nfet width for about equal edges
.subckt divn_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x nfet
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends divn_inv

.subckt divn_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
.ends divn_nand2

.subckt divn_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 3
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 3
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 3
.ends divn_nand3

.subckt divn_nor3 a b c y vdd vss
xmpa y a p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static path, not timed
xmpb p1 b p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static path, not timed
xmpc p2 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static path, not timed
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends divn_nor3

* y = a xor b from both polarities
.subckt divn_xor a ab b bb y vdd vss
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpc y ab p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpd y bb p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
xmnc y ab n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
xmnd n2 bb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
.ends divn_xor

* y = a xor (b and c), the top bit of the increment
.subckt divn_inc2 a ab b bb c cb y vdd vss
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpc p1 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpd y ab p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmpe y bb p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack of 3
xmpf p2 cb p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stack of 3
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 3
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 3
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 3
xmnd y ab n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
xmne n3 bb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
xmnf n3 cb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of 2
.ends divn_inc2

* static master-slave flip-flop, rising edge of ck
.subckt divn_dff d ck ckb q qb vdd vss

* master, transparent while ck is low
xmpm1 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, 2x nfet
xmnm1 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, minimum
xmpm2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x nfet
xmnm2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmpk1 k1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmpk2 m1 ckb k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmnk2 m1 ck k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmnk1 k2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum

* slave, transparent while ck is high
xmps1 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pass gate, 2x nfet
xmns1 m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass gate, minimum
xmpq q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives up to five gates
xmnq q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives up to five gates
xmpk3 k3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmpk4 s1 ck k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmnk4 s1 ckb k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmnk3 k4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x nfet
xmnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

cwire_m1 m1 vss 0.3f
cwire_m2 m2 vss 0.5f
cwire_s1 s1 vss 0.3f
cwire_q q vss 1f
cwire_qb qb vss 0.5f
.ends divn_dff

.subckt divn in n_sel2 n_sel1 n_sel0 out vdd vss

* clock buffer for the four flip-flops
xmpc1 ckb in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ about 12 fF of clock gates
xmnc1 ckb in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ about 12 fF of clock gates
xmpc2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ about 12 fF of clock gates
xmnc2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ about 12 fF of clock gates

* load value 4 - n_sel, static while the divider runs
xinv_n0 n_sel0 nb0 vdd vss divn_inv
xinv_n1 n_sel1 nb1 vdd vss divn_inv
xxor_l1 n_sel1 nb1 n_sel0 nb0 load1 vdd vss divn_xor
xnor_l2 n_sel2 n_sel1 n_sel0 load2 vdd vss divn_nor3

* increment
xxor_i1 q1 q1b q0 q0b inc1 vdd vss divn_xor
xinc_i2 q2 q2b q1 q1b q0 q0b inc2 vdd vss divn_inc2

* load on the terminal state, count up otherwise
xnand_l0 term n_sel0 sl0 vdd vss divn_nand2
xnand_c0 termb q0b sc0 vdd vss divn_nand2
xnand_d0 sl0 sc0 d0 vdd vss divn_nand2
xnand_l1 term load1 sl1 vdd vss divn_nand2
xnand_c1 termb inc1 sc1 vdd vss divn_nand2
xnand_d1 sl1 sc1 d1 vdd vss divn_nand2
xnand_l2 term load2 sl2 vdd vss divn_nand2
xnand_c2 termb inc2 sc2 vdd vss divn_nand2
xnand_d2 sl2 sc2 d2 vdd vss divn_nand2

* state 6 decoded one cycle early, so term is high in state 7
xnand_t q2 q1 q0b t6b vdd vss divn_nand3
xinv_t t6b t6 vdd vss divn_inv

* counter and terminal flip-flops
xff0 d0 ck ckb q0 q0b vdd vss divn_dff
xff1 d1 ck ckb q1 q1b vdd vss divn_dff
xff2 d2 ck ckb q2 q2b vdd vss divn_dff
xfft t6 ck ckb term termb vdd vss divn_dff

* output driver; term comes straight from a flip-flop, so out has the same delay at every M
xmpo1 outn term vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ fan-out of 3 to the last stage
xmno1 outn term vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ fan-out of 3 to the last stage
xmpo2 out outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edge into the pfd and wire
xmno2 out outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge into the pfd and wire

* wire loads
cwire_in in vss 2f
cwire_ckb ckb vss 6f
cwire_ck ck vss 6f
cwire_term term vss 2f
cwire_termb termb vss 2f
cwire_outn outn vss 1f
cwire_out out vss 5f
cwire_d0 d0 vss 0.5f
cwire_d1 d1 vss 0.5f
cwire_d2 d2 vss 0.5f
cwire_q0 q0 vss 1f
cwire_q1 q1 vss 1f
cwire_q2 q2 vss 1f
cwire_q0b q0b vss 1f
cwire_q1b q1b vss 1f
cwire_q2b q2b vss 1f
.ends divn
