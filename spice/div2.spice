* div2: TSPC divide-by-2 with buffered complementary outputs

.subckt div2 in out outb vdd vss

* first stage, transparent while in is low (x = not z)
xmp1 p1 z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of 2, twice the single pull-down
xmp2 x in p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of 2, twice the single pull-down
xmn3 x z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-down

* second stage, precharged while in is low
xmp4 y in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ precharge within half a 2 GHz cycle
xmn5 y x n2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmn6 n2 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2

* third stage, evaluates while in is high (z toggles on each rising edge)
xmp7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ single pull-up onto z and its loads
xmn8 z in n3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2
xmn9 n3 y vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of 2

* output buffers
* z floats while in is low, so it drives one small inverter only.
xmpa zb z vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on dynamic z
xmna zb z vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on dynamic z
xmpb out zb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the divn clock buffer
xmnb out zb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the divn clock buffer
xmpc zc zb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmpa
xmnc zc zb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches xmna
xmpd outb zc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same drive as out
xmnd outb zc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same drive as out

* wire loads
cwire_in in vss 3f
cwire_x x vss 0.5f
cwire_y y vss 0.5f
cwire_z z vss 1f
cwire_zb zb vss 0.5f
cwire_zc zc vss 0.5f
cwire_out out vss 3f
cwire_outb outb vss 3f
.ends div2
