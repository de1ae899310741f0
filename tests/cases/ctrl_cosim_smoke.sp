ctrl d_cosim smoke test: reset values, then BAND = 3 and force_band

* ref rises at 0 mod 20 ns and fb 2 ns later. rst_n falls at 10 ps, so that the cosim sees a reset
* edge, and rises at 105 ns; the synchroniser frees the registers from the rising edge at 160 ns.
* BAND = 3 is written at 160 ns and CONTROL = 0x0F (search, track, relock, force_band) at 180 ns,
* so band moves to 3 at 180 ns, and the cold start that follows skips the search, waits 50 cycles
* from 200 ns and releases the pump on the falling edge at 1230 ns.

vref ref 0 pulse(0 1.8 0 100p 100p 9.9n 20n)
vfb fb 0 pulse(0 1.8 2n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 1.8 10p 1.8 20p 0 104.95n 0 105.05n 1.8)
vlow low 0 0
ven reg_en 0 pwl(0 0 149.95n 0 150.05n 1.8 189.95n 1.8 190.05n 0)
vwe reg_we 0 pwl(0 0 149.95n 0 150.05n 1.8 189.95n 1.8 190.05n 0)
va1 addr1 0 pwl(0 0 149.95n 0 150.05n 1.8 169.95n 1.8 170.05n 0)
va0 addr0 0 pwl(0 0 169.95n 0 170.05n 1.8 189.95n 1.8 190.05n 0)
vd1 wdata1 0 pwl(0 0 149.95n 0 150.05n 1.8 189.95n 1.8 190.05n 0)
vd0 wdata0 0 pwl(0 0 149.95n 0 150.05n 1.8 189.95n 1.8 190.05n 0)
vd3 wdata3 0 pwl(0 0 169.95n 0 170.05n 1.8 189.95n 1.8 190.05n 0)
vd2 wdata2 0 pwl(0 0 169.95n 0 170.05n 1.8 189.95n 1.8 190.05n 0)

.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model ctrl_cosim d_cosim simulation="./ctrl_cosim.so" delay=1p

* Bit order is MSB first: in = {ref, fb, rst_n, cmp_hi, cmp_lo, reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0]},
* out = {band[3:0], trim[5:0], trim_load, n_sel[2:0], pump_en, preset[1:0], bypass, standby, lock, error}
ain [ref fb rst_n low low reg_en reg_we low low addr1 addr0 low low low low wdata3 wdata2 wdata1 wdata0]
+ [ref_d fb_d rst_n_d hi_d lo_d en_d we_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] to_logic
alogic [ref_d fb_d rst_n_d hi_d lo_d en_d we_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [b3_d b2_d b1_d b0_d t5_d t4_d t3_d t2_d t1_d t0_d load_d n2_d n1_d n0_d pump_d p1_d p0_d byp_d sby_d lock_d err_d]
+ ctrl_cosim
aout [b3_d b2_d b1_d b0_d t5_d t4_d t3_d t2_d t1_d t0_d load_d n2_d n1_d n0_d pump_d p1_d p0_d byp_d sby_d lock_d err_d]
+ [band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 trim_load n_sel2 n_sel1 n_sel0 pump_en
+ preset1 preset0 bypass standby lock error] to_analog

.control
set num_threads=1
tran 20p 1.5u 0 20p

let band_code = (v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0)) / 1.8
let trim_code = (v(trim5)*32 + v(trim4)*16 + v(trim3)*8 + v(trim2)*4 + v(trim1)*2 + v(trim0)) / 1.8
let n_sel_code = (v(n_sel2)*4 + v(n_sel1)*2 + v(n_sel0)) / 1.8
let preset_code = (v(preset1)*2 + v(preset0)) / 1.8
let flags = (v(bypass)*8 + v(standby)*4 + v(lock)*2 + v(error)) / 1.8

* Preset every figure so that a failed meas shows as -1
let band_reset = -1
let trim_reset = -1
let n_sel_reset = -1
let preset_reset = -1
let flags_reset = -1
let load_reset = -1
let pump_reset = -1
let band_written = -1
let band_forced = -1
let preset_forced = -1
let flags_forced = -1
let pump_rise = -1
let load_fall = -1
meas tran band_reset find band_code at=100n
meas tran trim_reset find trim_code at=100n
meas tran n_sel_reset find n_sel_code at=100n
meas tran preset_reset find preset_code at=100n
meas tran flags_reset find flags at=100n
meas tran load_reset find v(trim_load) at=100n
meas tran pump_reset find v(pump_en) at=100n
meas tran band_written find band_code at=175n
meas tran band_forced find band_code at=185n
meas tran preset_forced find preset_code at=230n
meas tran flags_forced find flags at=1400n
meas tran pump_rise when v(pump_en)=0.9 rise=1
meas tran load_fall when v(trim_load)=0.9 fall=1
let pump_rise_ns = pump_rise * 1e9
let load_fall_ns = load_fall * 1e9
print band_reset trim_reset n_sel_reset preset_reset flags_reset load_reset pump_reset
print band_written band_forced preset_forced flags_forced pump_rise_ns load_fall_ns

* Reset: band 8, trim 32, N = 16, preset vmid, no flag, trim_load high, pump off
let ok = abs(band_reset - 8) lt 0.01 & abs(trim_reset - 32) lt 0.01 & abs(n_sel_reset - 4) lt 0.01
let ok = ok & abs(preset_reset - 2) lt 0.01 & abs(flags_reset) lt 0.01
let ok = ok & abs(load_reset - 1.8) lt 0.01 & abs(pump_reset) lt 0.01
* BAND alone leaves the band, force_band moves it; forced mode opens the preset
let ok = ok & abs(band_written - 8) lt 0.01 & abs(band_forced - 3) lt 0.01 & abs(preset_forced) lt 0.01
let ok = ok & abs(flags_forced) lt 0.01
let ok = ok & abs(pump_rise_ns - 1230) lt 0.1 & abs(load_fall_ns - pump_rise_ns) lt 0.01
if ok
  echo ctrl cosim smoke passed
  quit 0
end
echo ctrl cosim smoke FAILED
quit 1
.endc

.end
