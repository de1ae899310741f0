* pfd: nine-gate NAND phase-frequency detector with rising-edge inputs
.subckt pfd ref fb up upb dn dnb vdd vss

* input inverters, so the falling-edge NAND core fires on rising ref and fb
xinr ref refn vdd vss pfd_inv wn=1 wp=3
xinf fb fbn vdd vss pfd_inv wn=1 wp=3
cwire_refn refn vss 0.5f
cwire_fbn fbn vss 0.5f

* up side: input gate, set latch, output gate
xg1 refn upn ua vdd vss pfd_nand2 wn=2 wp=3
xg2 ua ul ulb vdd vss pfd_nand2
xg3 rstd ulb ul vdd vss pfd_nand2
xg7 ulb ua rstd upn vdd vss pfd_nand3 wn=2 wp=3
cwire_ua ua vss 0.5f
cwire_ulb ulb vss 0.5f
cwire_upn upn vss 0.5f

* dn side, the mirror image
xg4 fbn dnn da vdd vss pfd_nand2 wn=2 wp=3
xg5 da dl dlb vdd vss pfd_nand2
xg6 rstd dlb dl vdd vss pfd_nand2
xg8 dlb da rstd dnn vdd vss pfd_nand3 wn=2 wp=3
cwire_da da vss 0.5f
cwire_dlb dlb vss 0.5f
cwire_dnn dnn vss 0.5f

* reset gate and delay
* the weak first inverter into the large second one sets the reset pulse near 140 ps, long enough
* for the pump to switch fully before both outputs fall
xg9 ua ulb da dlb rst vdd vss pfd_nand4 wn=3 wp=2
xd1 rst rd1 vdd vss pfd_inv wn=0.8 wp=2
xd2 rd1 rstd vdd vss pfd_inv wn=4 wp=10
cwire_rst rst vss 1f
cwire_rstd rstd vss 2f

* output drivers
* up goes through a pass gate where upb goes through an inverter, so the two final inverters switch together
xtu upn upm vdd vss pfd_pass wn=1 wp=1.5
xiu upn upbm vdd vss pfd_inv wn=0.9 wp=3
xfu upm up vdd vss pfd_inv wn=1.5 wp=4
xfub upbm upb vdd vss pfd_inv wn=1.5 wp=4
cwire_upm upm vss 0.5f
cwire_upbm upbm vss 0.5f
xtd dnn dnm vdd vss pfd_pass wn=1 wp=1.5
xid dnn dnbm vdd vss pfd_inv wn=1 wp=3.5
xfd dnm dn vdd vss pfd_inv wn=1.5 wp=4
xfdb dnbm dnb vdd vss pfd_inv wn=1.5 wp=4
cwire_dnm dnm vss 0.5f
cwire_dnbm dnbm vss 0.5f
.ends pfd

.subckt pfd_inv a y vdd vss wn=0.5 wp=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_inv

* always-on transmission gate
.subckt pfd_pass a y vdd vss wn=1 wp=1
xn y vdd a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y vss a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_pass

* stacks sized about the series count times the inverter's nfet
.subckt pfd_nand2 a b y vdd vss wn=1 wp=1
xn1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps=0.3
xn2 s1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd=0.3 ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss wn=1.5 wp=1
xn1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps=0.3
xn2 s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd=0.3 ps=0.3
xn3 s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd=0.3 ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand3

.subckt pfd_nand4 a b c d y vdd vss wn=2 wp=1
xn1 y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps=0.3
xn2 s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd=0.3 ps=0.3
xn3 s2 c s3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd=0.3 ps=0.3
xn4 s3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd=0.3 ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pfd_nand4
