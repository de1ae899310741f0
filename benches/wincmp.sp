wincmp: decisions, thresholds against the ladder, and kickback
.option scale=1u

vvdd vdd 0 {vdd}

* clock as in the top: reference through 50 ohm with 100 ps edges, refbuf and a kit inverter,
* so clk rises on the falling reference edge
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref refsrc ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
xrefinv ref 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cwire_ref ref 0 12f

* other loads on the clock net: the logic's clock inverter and two qbuf bypass inputs
xrefout clk 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2
cqbuf_bypass clk 0 8f
cwire_clk clk 0 20f

* window levels from the bias ladder at N = 16, code 32, trim_load high
xbias vdd 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0
+ vd vsrc ipump iring itrim vhi vmid vlo vdd 0 bias
xload_pump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9
xload_ring iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xload_trim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
cwire_vhi vhi 0 15f
cwire_vlo vlo 0 15f
cwire_vmid vmid 0 15f

* vctrl behind the loop filter's R1 and C2, with C1's plate driven: at vhi from the operating point and
* mid-window once settled (kickback), five decisions 60 ns apart, then a triangle from vlo - 0.1 V to
* vhi + 0.1 V and back, 2 mV a clock cycle within 20 mV of either level and 10 mV a cycle elsewhere
.param lhi={vdd*10/18} llo={vdd*8/18}
.param tfar={8*20n} tnear={20*20n} tmid={(lhi-llo-40m)/10m*20n}
.param tramp={2*tfar+2*tnear+tmid}
.param t0=480n
.param t1={t0+tfar} t2={t0+tfar+tnear} t3={t0+tfar+tnear+tmid} t4={t0+tramp-tfar} t5={t0+tramp}
vc1 vsrc 0 pwl(0 {lhi} 59n {lhi} 60n {(lhi+llo)/2} 159n {(lhi+llo)/2}
+ 160n {llo-0.2} 219n {llo-0.2} 220n {lhi+0.2} 279n {lhi+0.2} 280n {llo-0.05} 339n {llo-0.05}
+ 340n {lhi+0.05} 399n {lhi+0.05} 400n {(lhi+llo)/2} 459n {(lhi+llo)/2} 460n {llo-0.1} {t0} {llo-0.1}
+ {t1} {llo-0.02} {t2} {llo+0.02} {t3} {lhi-0.02} {t4} {lhi+0.02} {t5} {lhi+0.1}
+ {t5+tfar} {lhi+0.02} {t5+tfar+tnear} {lhi-0.02} {t5+tfar+tnear+tmid} {llo+0.02}
+ {t5+tramp-tfar} {llo-0.02} {t5+tramp} {llo-0.1})
xlpf vd vsrc 0 lpf
cwire_vctrl vd 0 30f
xdut vd vhi vlo clk hi lo vdd 0 wincmp

* outputs into the logic: wire and a kit gate
cwire_hi hi 0 6f
cwire_lo lo 0 6f
xhi_in hi 0 0 vdd vdd hi_logic sky130_fd_sc_hd__inv_1
xlo_in lo 0 0 vdd vdd lo_logic sky130_fd_sc_hd__inv_1

* trtol=1 holds the latch's decisions near balance at a 0.5 ns step; with the default trtol they
* needed 0.1 ns, and at 0.5 ns they flipped within 4 mV of the level at 125 C
.option klu trtol=1
.tran 0.5n {t0+2*tramp+10n}

* kickback: largest step of vctrl around a clk edge at vhi and mid-window, from its value just before
.meas tran top_ref find v(vd) at=49.9n
.meas tran top_max max v(vd) from=49.9n to=59n
.meas tran top_min min v(vd) from=49.9n to=59n
.meas tran mid_ref find v(vd) at=149.9n
.meas tran mid_max max v(vd) from=149.9n to=159n
.meas tran mid_min min v(vd) from=149.9n to=159n
.meas tran kickback_mv param={max(max(mid_max-mid_ref,mid_ref-mid_min),max(top_max-top_ref,top_ref-top_min))*1000}

* decisions at vlo - 0.2, vhi + 0.2, vlo - 0.05, vhi + 0.05 V and mid-window, just before the next clk edge
.meas tran hi_below_level find v(hi) at=229.5n
.meas tran hi_below param={hi_below_level > vdd/2 ? 1 : 0}
.meas tran lo_below_level find v(lo) at=229.5n
.meas tran lo_below param={lo_below_level > vdd/2 ? 1 : 0}
.meas tran hi_above_level find v(hi) at=289.5n
.meas tran hi_above param={hi_above_level > vdd/2 ? 1 : 0}
.meas tran lo_above_level find v(lo) at=289.5n
.meas tran lo_above param={lo_above_level > vdd/2 ? 1 : 0}
.meas tran hi_near_lo_level find v(hi) at=349.5n
.meas tran hi_near_lo param={hi_near_lo_level > vdd/2 ? 1 : 0}
.meas tran lo_near_lo_level find v(lo) at=349.5n
.meas tran lo_near_lo param={lo_near_lo_level > vdd/2 ? 1 : 0}
.meas tran hi_near_hi_level find v(hi) at=409.5n
.meas tran hi_near_hi param={hi_near_hi_level > vdd/2 ? 1 : 0}
.meas tran lo_near_hi_level find v(lo) at=409.5n
.meas tran lo_near_hi param={lo_near_hi_level > vdd/2 ? 1 : 0}
.meas tran hi_mid_level find v(hi) at=469.5n
.meas tran hi_mid param={hi_mid_level > vdd/2 ? 1 : 0}
.meas tran lo_mid_level find v(lo) at=469.5n
.meas tran lo_mid param={lo_mid_level > vdd/2 ? 1 : 0}

* thresholds: vctrl where each output first changes on either slope, and the ladder's level then.
* vctrl moved by one step since the edge before, so the threshold is taken half a step back.
.meas tran hi_up find v(vd) when v(hi)={vdd/2} rise=1 td={t0}
.meas tran hi_up_level find v(vhi) when v(hi)={vdd/2} rise=1 td={t0}
.meas tran lo_up find v(vd) when v(lo)={vdd/2} fall=1 td={t0}
.meas tran lo_up_level find v(vlo) when v(lo)={vdd/2} fall=1 td={t0}
.meas tran hi_down find v(vd) when v(hi)={vdd/2} fall=1 td={t5}
.meas tran hi_down_level find v(vhi) when v(hi)={vdd/2} fall=1 td={t5}
.meas tran lo_down find v(vd) when v(lo)={vdd/2} rise=1 td={t5}
.meas tran lo_down_level find v(vlo) when v(lo)={vdd/2} rise=1 td={t5}
.meas tran hi_up_mv param={(hi_up-hi_up_level)*1000 - (abs(hi_up-hi_up_level) < 20m ? 1 : 5)}
.meas tran hi_down_mv param={(hi_down-hi_down_level)*1000 + (abs(hi_down-hi_down_level) < 20m ? 1 : 5)}
.meas tran lo_up_mv param={(lo_up-lo_up_level)*1000 - (abs(lo_up-lo_up_level) < 20m ? 1 : 5)}
.meas tran lo_down_mv param={(lo_down-lo_down_level)*1000 + (abs(lo_down-lo_down_level) < 20m ? 1 : 5)}
.meas tran threshold_error_mv param={max(max(abs(hi_up_mv),abs(hi_down_mv)),max(abs(lo_up_mv),abs(lo_down_mv)))}

.control
set num_threads=1
.endc
.end
