cosim smoke test of loop_logic through d_cosim

* Stimulus matches the Icarus testbench: ref rises at 0 mod 20 ns (mid-edge 50 ps later),
* rst_n rises at 105 ns, cmp_hi held high, so pump_en rises at 150.05 ns and the code
* reaches 33 at 10380.05 ns, plus the bridge and cosim delays set below.

vref ref 0 pulse(0 1.8 0 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 104.95n 0 105.05n 1.8)
vhi cmp_hi 0 1.8
vlo cmp_lo 0 0

.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model loop_logic d_cosim simulation="./loop_logic.so" delay=1p

* Bit order is MSB first: in = {ref, rst_n, cmp_hi, cmp_lo}, out = {trim[5:0], pump_en, trim_load}
ain [ref rst_n cmp_hi cmp_lo] [ref_d rst_n_d cmp_hi_d cmp_lo_d] to_logic
alogic [ref_d rst_n_d cmp_hi_d cmp_lo_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d pump_en_d trim_load_d] loop_logic
aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d pump_en_d trim_load_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 pump_en trim_load] to_analog

.control
set num_threads=1
save v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(pump_en) v(trim_load)
tran 20p 11u 0 20p

* Preset every figure so that a failed meas shows as -1
let code = (v(trim5)*32 + v(trim4)*16 + v(trim3)*8 + v(trim2)*4 + v(trim1)*2 + v(trim0)) / 1.8
let code_reset = -1
let code_released = -1
let trim_code = -1
let pump_en_rise = -1
let trim_load_fall = -1
let trim_move = -1
let pump_en_reset = -1
let trim_load_reset = -1
meas tran code_reset find code at=100n
meas tran pump_en_reset find v(pump_en) at=100n
meas tran trim_load_reset find v(trim_load) at=100n
meas tran code_released find code at=1u
meas tran trim_code find code at=11u
meas tran pump_en_rise when v(pump_en)=0.9 rise=1
meas tran trim_load_fall when v(trim_load)=0.9 fall=1
meas tran trim_move when v(trim0)=0.9 rise=1
let pump_en_rise_ns = pump_en_rise * 1e9
let trim_load_fall_ns = trim_load_fall * 1e9
let trim_move_ns = trim_move * 1e9
print pump_en_reset trim_load_reset code_reset code_released trim_code pump_en_rise_ns trim_load_fall_ns trim_move_ns

* Icarus gives 150 ns and 10380 ns for the same stimulus; allow 0.1 ns for edges and bridges
let ok = abs(pump_en_reset) lt 0.01 & abs(trim_load_reset - 1.8) lt 0.01
let ok = ok & abs(code_reset - 32) lt 0.01 & abs(code_released - 32) lt 0.01 & abs(trim_code - 33) lt 0.01
let ok = ok & abs(pump_en_rise_ns - 150.05) lt 0.1 & abs(trim_load_fall_ns - pump_en_rise_ns) lt 0.01
let ok = ok & abs(trim_move_ns - 10380.05) lt 0.1
if ok
  echo cosim smoke passed
  quit 0
end
echo cosim smoke FAILED
quit 1
.endc

.end
