bias: currents, trim DAC, trim filter, window levels, preset and start-up
.option scale=1u

* supply, ramped from zero for the start-up figure
vsupply vdd 0 dc {vdd} pwl(0 0 50n {vdd})
vsense_bias vdd vdd_bias 0

* logic inputs through kit buffers; dc values are the state of the operating points
vn_sel2 n_sel2_src 0 dc {vdd} pwl(0 0 50n {vdd} 24.0u {vdd} 24001n 0)
xbuf_n_sel2 n_sel2_src 0 0 vdd vdd n_sel2 sky130_fd_sc_hd__buf_2
vn_sel1 n_sel1_src 0 dc 0 pwl(0 0 50n 0)
xbuf_n_sel1 n_sel1_src 0 0 vdd vdd n_sel1 sky130_fd_sc_hd__buf_2
vn_sel0 n_sel0_src 0 dc 0 pwl(0 0 50n 0)
xbuf_n_sel0 n_sel0_src 0 0 vdd vdd n_sel0 sky130_fd_sc_hd__buf_2
vtrim5 trim5_src 0 dc {vdd} pwl(0 0 50n {vdd})
xbuf_trim5 trim5_src 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
vtrim4 trim4_src 0 dc 0 pwl(0 0 50n 0 5.0u 0 5001n {vdd} 6.0u {vdd} 6001n 0)
xbuf_trim4 trim4_src 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
vtrim3 trim3_src 0 dc 0 pwl(0 0 50n 0 5.0u 0 5001n {vdd} 6.0u {vdd} 6001n 0)
xbuf_trim3 trim3_src 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
vtrim2 trim2_src 0 dc 0 pwl(0 0 50n 0 5.0u 0 5001n {vdd} 6.5u {vdd} 6501n 0 7.5u 0 7501n {vdd} 24.0u {vdd} 24001n 0)
xbuf_trim2 trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
vtrim1 trim1_src 0 dc 0 pwl(0 0 50n 0 5.0u 0 5001n {vdd} 6.0u {vdd} 6001n 0)
xbuf_trim1 trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 dc 0 pwl(0 0 50n 0 5.0u 0 5001n {vdd} 6.0u {vdd} 6001n 0)
xbuf_trim0 trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
vtrim_load trim_load_src 0 dc {vdd} pwl(0 0 50n {vdd} 7.0u {vdd} 7001n 0 24.0u 0 24001n {vdd})
xbuf_trim_load trim_load_src 0 0 vdd vdd trim_load sky130_fd_sc_hd__buf_2
vstandby standby_src 0 dc 0 pwl(0 0 50n 0 3.0u 0 3001n {vdd} 3.5u {vdd} 3501n 0 26.0u 0 26001n {vdd} 27.0u {vdd} 27001n 0)
xbuf_standby standby_src 0 0 vdd vdd standby sky130_fd_sc_hd__buf_2
vbypass bypass_src 0 dc 0 pwl(0 0 30.0u 0 30001n {vdd} 31.0u {vdd} 31001n 0)
xbuf_bypass bypass_src 0 0 vdd vdd bypass sky130_fd_sc_hd__buf_2
vpreset1 preset1_src 0 dc 0 pwl(0 0 50n {vdd} 15.0u {vdd} 15001n 0)
xbuf_preset1 preset1_src 0 0 vdd vdd preset1 sky130_fd_sc_hd__buf_2
vpreset0 preset0_src 0 dc 0 pwl(0 0 50n 0 8.0u 0 8001n {vdd} 15.0u {vdd} 15001n 0)
xbuf_preset0 preset0_src 0 0 vdd vdd preset0 sky130_fd_sc_hd__buf_2

xdut n_sel2 n_sel1 n_sel0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load standby bypass preset1 preset0
+ vctrl vc1 ipump iring itrim vhi vmid vlo vdd_bias 0 bias

* consumers: diode-connected pfets as in the pump and the ring
vsense_pump vdd pump_top 0
xload_pump ipump ipump pump_top pump_top sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9
vsense_ring vdd ring_top 0
xload_ring iring iring ring_top ring_top sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
vsense_trim vdd trim_top 0
xload_trim itrim itrim trim_top trim_top sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
cwire_ipump ipump 0 30f
cwire_iring iring 0 30f
cwire_itrim itrim 0 30f

* loop filter on vctrl
xlpf vctrl vc1 0 lpf
cwire_vctrl vctrl 0 20f

* leakage probe, open (1 Tohm) in the transient and closed for the leakage operating points
rforce vctrl force 1e12
vforce force 0 dc 0.5

* window comparator and ring inputs are gates only
cwire_vhi vhi 0 10f
cwire_vlo vlo 0 10f
cwire_vmid vmid 0 10f

* transient schedule (us)
*   0     power-up at N = 16, code 32, trim_load high, preset vmid
*   3     standby, released at 3.5
*   5     code 63, 36 at 6, 32 at 6.5
*   7     trim_load low, code 36 at 7.5 through the filter
*   8     preset vhi, released at 15
*   24    N = 8, code 32, trim_load high
*   26    standby, released at 27
*   30    bypass, released at 31
.control
set num_threads=1
* gear: trap rings on the currents of the large diode loads at the fast corner
option method=gear
tran 2n 32u 0 5n
set tranplot = $curplot

let tw = time
let ip = i(vsense_pump)
let ir = i(vsense_ring)
let it = i(vsense_trim)

* N = 16, mid code
meas tran ip16 avg i(vsense_pump) from=2.5u to=3u
meas tran ir16 avg i(vsense_ring) from=2.5u to=3u
meas tran it32 avg i(vsense_trim) from=2.5u to=3u
meas tran isupply avg i(vsense_bias) from=2.5u to=3u
let ipump_ua = ip16*1e6
let iring_ua = ir16*1e6
let itrim_mid_ua = it32*1e6
let bias_supply_ua = isupply*1e6
print ipump_ua iring_ua itrim_mid_ua bias_supply_ua

* power-up: last time any output is more than 1 % off its value at 2.5 to 3 us
let early = tw lt 2.5u
let off = (abs(ip/ip16 - 1) gt 0.01) + (abs(ir/ir16 - 1) gt 0.01) + (abs(it/it32 - 1) gt 0.01)
let startup_us = vecmax(tw*early*(off gt 0))*1e6
print startup_us

* standby at N = 16
meas tran sb_supply avg i(vsense_bias) from=3.3u to=3.5u
meas tran sb_p avg i(vsense_pump) from=3.3u to=3.5u
meas tran sb_r avg i(vsense_ring) from=3.3u to=3.5u
meas tran sb_t avg i(vsense_trim) from=3.3u to=3.5u
let standby_supply_na = sb_supply*1e9
let standby_sink_na = (sb_p + sb_r + sb_t)*1e9
print standby_supply_na standby_sink_na

* restart from standby, same criterion
let rwin = (tw gt 3.5u)*(tw lt 5u)
let roff = (abs(ip/ip16 - 1) gt 0.01) + (abs(ir/ir16 - 1) gt 0.01) + (abs(it/it32 - 1) gt 0.01)
let restart_us = (vecmax(tw*rwin*(roff gt 0)) - 3.5u)*1e6
print restart_us

* code loads with trim_load high, within half an LSB of the end value: 32 to 63, 63 to 36
meas tran c63 avg i(vsense_trim) from=5.8u to=6u
meas tran c36 avg i(vsense_trim) from=6.3u to=6.5u
let lsb_load = (c63 - it32)/31
let up = (tw gt 5u)*(tw lt 6u)*(abs(it - c63) gt 0.5*lsb_load)
let down = (tw gt 6u)*(tw lt 6.5u)*(abs(it - c36) gt 0.5*lsb_load)
let settle = vector(2)
let settle[0] = vecmax(tw*up) - 5u
let settle[1] = vecmax(tw*down) - 6u
let trim_load_settle_us = vecmax(settle)*1e6
print trim_load_settle_us

* window levels, preset holding vmid on a settled filter
meas tran vhi_avg avg v(vhi) from=7.5u to=8u
meas tran vmid_avg avg v(vmid) from=7.5u to=8u
meas tran vlo_avg avg v(vlo) from=7.5u to=8u
let vhi_v = vhi_avg
let vmid_v = vmid_avg
let vlo_v = vlo_avg
print vhi_v vmid_v vlo_v

* filter time constant: code 32 to 36 at 7.5 us with trim_load low, 63 % point
meas tran tstart avg i(vsense_trim) from=7.45u to=7.5u
let target = c36 - exp(-1)*(c36 - tstart)
let hit = (it ge target)*(tw gt 7.5u)*(tw lt 24u)
if vecmax(hit) > 0
  let trim_tau_us = (vecmin(tw + 1 - hit) - 7.5u)*1e6
  print trim_tau_us
else
  echo "error: trim filter output never reached 63 % of its step"
end

* preset vmid to vhi at 8 us, within 5 mV of vhi at vctrl and at C1
let pwin = (tw gt 8u)*(tw lt 15u)
let preset_vctrl_us = (vecmax(tw*pwin*(abs(v(vctrl) - v(vhi)) gt 5m)) - 8u)*1e6
let preset_settle_us = (vecmax(tw*pwin*(abs(v(vc1) - v(vhi)) gt 5m)) - 8u)*1e6
print preset_vctrl_us preset_settle_us

* N = 8, mid code
meas tran ip8 avg i(vsense_pump) from=25.5u to=26u
meas tran ir8 avg i(vsense_ring) from=25.5u to=26u
meas tran it8 avg i(vsense_trim) from=25.5u to=26u
let ipump_n8_ua = ip8*1e6
let iring_n8_ua = ir8*1e6
let itrim_mid_n8_ua = it8*1e6
print ipump_n8_ua iring_n8_ua itrim_mid_n8_ua

* restart from standby at N = 8
let r8win = (tw gt 27u)*(tw lt 29.5u)
let r8off = (abs(ip/ip8 - 1) gt 0.01) + (abs(ir/ir8 - 1) gt 0.01) + (abs(it/it8 - 1) gt 0.01)
let restart_n8_us = (vecmax(tw*r8win*(r8off gt 0)) - 27u)*1e6
print restart_n8_us

* bypass at N = 8: the ring, pump and trim sinks off, the ladder kept for the preset, then the restart
meas tran byp_supply avg i(vsense_bias) from=30.8u to=31u
meas tran byp_p avg i(vsense_pump) from=30.8u to=31u
meas tran byp_r avg i(vsense_ring) from=30.8u to=31u
meas tran byp_t avg i(vsense_trim) from=30.8u to=31u
meas tran byp_vmid avg v(vmid) from=30.8u to=31u
let bypass_supply_ua = byp_supply*1e6
let bypass_sink_na = (byp_p + byp_r + byp_t)*1e9
let bypass_vmid_v = byp_vmid
print bypass_supply_ua bypass_sink_na bypass_vmid_v
let bwin = (tw gt 31u)*(tw lt 32u)
let boff = (abs(ip/ip8 - 1) gt 0.01) + (abs(ir/ir8 - 1) gt 0.01) + (abs(it/it8 - 1) gt 0.01)
let restart_bypass_us = (vecmax(tw*bwin*(boff gt 0)) - 31u)*1e6
print restart_bypass_us

* static DAC transfer at N = 16 from operating points, one a code
op
let supply = v(vdd)
set high = "$&supply"
setplot $tranplot
let dac = vector(64)
let ring_dc = vector(64)
let code = 0
while code < 64
  let bit = code
  let k = 0
  while k < 6
    let level = $high*(bit - 2*floor(bit/2))
    alter vtrim$&k dc=$&level
    let bit = floor(bit/2)
    let k = k + 1
  end
  op
  let val = i(vsense_trim)
  let val_ring = i(vsense_ring)
  set dac_now = "$&val"
  set ring_now = "$&val_ring"
  setplot $tranplot
  let dac[code] = $dac_now
  let ring_dc[code] = $ring_now
  let code = code + 1
end
let lsb = (dac[63] - dac[0])/63
let steps = vector(63)
let code = 0
while code < 63
  let steps[code] = (dac[code + 1] - dac[code])/lsb
  let code = code + 1
end
let trim_lsb_na = lsb*1e9
let trim_lsb_pct = 100*lsb/(ring_dc[32] + dac[32])
let dnl_max_lsb = vecmax(abs(steps - 1))
let trim_min_step_lsb = vecmin(steps)
let trim_zero_na = dac[0]*1e9
print trim_lsb_na trim_lsb_pct dnl_max_lsb trim_min_step_lsb trim_zero_na

* released preset switches: leakage into vctrl held at 0.5 and 1.3 V
alter rforce 1
op
let leak = abs(i(vforce))
set leak_low = "$&leak"
alter vforce dc=1.3
op
let leak = vector(2)
let leak[0] = $leak_low
let leak[1] = abs(i(vforce))
let preset_leak_na = vecmax(leak)*1e9
print preset_leak_na

* iring from -40 to 125 C at this corner's process and supply, N = 16, mid code
alter vforce dc=0.9
alter vtrim5 dc=$high
alter vtrim4 dc=0
alter vtrim3 dc=0
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0
option temp=-40
op
let ring_cold = i(vsense_ring)
set ring_cold = "$&ring_cold"
option temp=125
op
let iring_m40_ua = $ring_cold*1e6
let iring_125_ua = i(vsense_ring)*1e6
let iring_drift_pct = 100*(iring_125_ua/iring_m40_ua - 1)
print iring_m40_ua iring_125_ua iring_drift_pct
.endc
.end
