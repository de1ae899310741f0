wincmp: decisions, thresholds and kickback
.option scale=1u

vvdd vdd 0 {vdd}

* clock: reference through 50 ohm into a kit inverter, so clk rises on the falling reference edge
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref refsrc ref 50
xclk ref 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cwire_clk clk 0 10f

* window levels from a 10 kohm source, standing in for the bias ladder
vhi_src vhis 0 1.0
vlo_src vlos 0 0.8
rhi vhis vhi 10k
rlo vlos vlo 10k

* decisions and thresholds: vctrl stepped, then ramped 1 mV a cycle through each level
* clk rises at 10 ns + k 20 ns; the decision at edge k reads the level set in cycle k
vctrl vd 0 pwl(0 0.6 19n 0.6 20n 0.9 39n 0.9 40n 1.2 59n 1.2 60n 0.75 79n 0.75 80n 1.05 99n 1.05
+ 100n 0.99 500n 1.01 501n 0.79 901n 0.81)
xdut vd vhi vlo clk hi lo vdd 0 wincmp
cwire_hi hi 0 2f
cwire_lo lo 0 2f

* kickback: vctrl held only by the loop filter (25 kohm, 45 pF, 0.4 pF of kit devices), inside the window and at vhi
xr1 vk1 vc1 0 sky130_fd_pr__res_high_po_1p41 l=106
xc1 vc1 0 sky130_fd_pr__cap_mim_m3_1 w=150 l=150
xc2 vk1 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xk1 vk1 vhi vlo clk hi1 lo1 vdd 0 wincmp
xr2 vk2 vc2 0 sky130_fd_pr__res_high_po_1p41 l=106
xc3 vc2 0 sky130_fd_pr__cap_mim_m3_1 w=150 l=150
xc4 vk2 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xk2 vk2 vhi vlo clk hi2 lo2 vdd 0 wincmp
.ic v(vk1)=0.9 v(vc1)=0.9 v(vk2)=1.0 v(vc2)=1.0

.tran 0.1n 905n

* decisions at 0.6, 0.9, 1.2, 0.75 and 1.05 V, read just before the next clk edge
.meas tran hi_0v60_level find v(hi) at=29.5n
.meas tran hi_0v60 param={hi_0v60_level > vdd/2 ? 1 : 0}
.meas tran lo_0v60_level find v(lo) at=29.5n
.meas tran lo_0v60 param={lo_0v60_level > vdd/2 ? 1 : 0}
.meas tran hi_0v90_level find v(hi) at=49.5n
.meas tran hi_0v90 param={hi_0v90_level > vdd/2 ? 1 : 0}
.meas tran lo_0v90_level find v(lo) at=49.5n
.meas tran lo_0v90 param={lo_0v90_level > vdd/2 ? 1 : 0}
.meas tran hi_1v20_level find v(hi) at=69.5n
.meas tran hi_1v20 param={hi_1v20_level > vdd/2 ? 1 : 0}
.meas tran lo_1v20_level find v(lo) at=69.5n
.meas tran lo_1v20 param={lo_1v20_level > vdd/2 ? 1 : 0}
.meas tran hi_0v75_level find v(hi) at=89.5n
.meas tran hi_0v75 param={hi_0v75_level > vdd/2 ? 1 : 0}
.meas tran lo_0v75_level find v(lo) at=89.5n
.meas tran lo_0v75 param={lo_0v75_level > vdd/2 ? 1 : 0}
.meas tran hi_1v05_level find v(hi) at=109.5n
.meas tran hi_1v05 param={hi_1v05_level > vdd/2 ? 1 : 0}
.meas tran lo_1v05_level find v(lo) at=109.5n
.meas tran lo_1v05 param={lo_1v05_level > vdd/2 ? 1 : 0}

* thresholds: first edge that flips the output, less half a step
.meas tran v_hi find v(vd) when v(hi)={vdd/2} rise=1 td=120n
.meas tran v_lo find v(vd) when v(lo)={vdd/2} fall=1 td=520n
.meas tran threshold_hi_mv param={v_hi*1000-0.5}
.meas tran threshold_lo_mv param={v_lo*1000-0.5}

* kickback: largest step of the filter-held vctrl around one clk edge, from its value just before
.meas tran k1ref find v(vk1) at=409.9n
.meas tran k1max max v(vk1) from=409.9n to=420n
.meas tran k1min min v(vk1) from=409.9n to=420n
.meas tran k2ref find v(vk2) at=409.9n
.meas tran k2max max v(vk2) from=409.9n to=420n
.meas tran k2min min v(vk2) from=409.9n to=420n
.meas tran kickback_mv param={max(max(k1max-k1ref,k1ref-k1min),max(k2max-k2ref,k2ref-k2min))*1000}

.control
set num_threads=1
.endc
.end
