* loop filter, R C1 zero with C2 ripple pole

.subckt lpf vctrl vc1 vss

xr1 vctrl vc1 vss sky130_fd_pr__res_high_po_0p35 l=24.16 $ 25 kohm at typical including the heads
xc1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 m=25 mult=25 $ 25 units of 1.8 pF, 45 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF

* wire loads
cwire_vc1 vc1 vss 5f
cwire_vctrl vctrl vss 10f

.ends lpf
