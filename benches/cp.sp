cp bench: up and down currents, locked-state charge and leakage at N = 16

.param vc = 0.9 uon = 1 don = 0 en = 1

vvdd vdd 0 {vdd}
vvss vss 0 0

* Ideal current sinks, bench only, stand in for the bias block's ipump output device (N = 16, 16 x 3.6 uA)
iipump_dc ipump_dc vss 57.6u
iipump_lock ipump_lock vss 57.6u

* pump_en through a kit buffer
ven en_in 0 {en*vdd}
xen en_in vss vss vdd vdd pump_en sky130_fd_sc_hd__buf_2

* DC pump: static levels through kit inverters, vctrl held by a bench source
vupn_dc upn_dc 0 {(1-uon)*vdd}
vupbn_dc upbn_dc 0 {uon*vdd}
vdnn_dc dnn_dc 0 {(1-don)*vdd}
vdnbn_dc dnbn_dc 0 {don*vdd}
xiup_dc upn_dc vss vss vdd vdd up_dc sky130_fd_sc_hd__inv_2
xiupb_dc upbn_dc vss vss vdd vdd upb_dc sky130_fd_sc_hd__inv_2
xidn_dc dnn_dc vss vss vdd vdd dn_dc sky130_fd_sc_hd__inv_2
xidnb_dc dnbn_dc vss vss vdd vdd dnb_dc sky130_fd_sc_hd__inv_2
xcp_dc up_dc upb_dc dn_dc dnb_dc ipump_dc pump_en vctrl_dc vdd vss cp
vvctrl vctrl_dc 0 {vc}

* locked pump: up and dn both high for about 150 ps every 20 ns reference cycle, into the loop filter
vupn upn 0 pulse({vdd} 0 4.95n 50p 50p 100p 20n)
vupbn upbn 0 pulse(0 {vdd} 4.95n 50p 50p 100p 20n)
vdnn dnn 0 pulse({vdd} 0 4.95n 50p 50p 100p 20n)
vdnbn dnbn 0 pulse(0 {vdd} 4.95n 50p 50p 100p 20n)
xiup upn vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xiupb upbn vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xidn dnn vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xidnb dnbn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xcp up upb dn dnb ipump_lock pump_en vctrl_cp vdd vss cp
vmeas vctrl_cp vctrl 0
xlpf vctrl vc1 vss lpf
.ic v(vctrl)=0.9 v(vc1)=0.9

* enable step: pump_en rises at 5 ns and falls at 25 ns, one pump steered up and one down
ven_step en_step_in 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0)
xen_step en_step_in vss vss vdd vdd en_step sky130_fd_sc_hd__buf_2
xtie_hi vss vss vss vdd vdd hi sky130_fd_sc_hd__inv_2
xtie_lo vdd vss vss vdd vdd lo sky130_fd_sc_hd__inv_2
iipump_enu ipump_enu vss 57.6u
iipump_end ipump_end vss 57.6u
xcp_enu hi lo lo hi ipump_enu en_step vctrl_enu vdd vss cp
xcp_end lo hi hi lo ipump_end en_step vctrl_end vdd vss cp
vvctrl_enu vctrl_enu 0 0.9
vvctrl_end vctrl_end 0 0.9

.control
set num_threads=1

* up alone, then down alone, vctrl 0.5 to 1.3 V in 0.1 V steps
alterparam uon=1
alterparam don=0
reset
dc vvctrl 0.5 1.3 0.1
alterparam uon=0
alterparam don=1
reset
dc vvctrl 0.5 1.3 0.1
let idn = -dc2.i(vvctrl)
let iup = dc1.i(vvctrl)
let mis = 200 * (iup - idn) / (iup + idn)
let iup_ua = iup * 1e6
let idn_ua = idn * 1e6
let iup_0v5_ua = iup_ua[0]
let idn_0v5_ua = idn_ua[0]
let mismatch_0v5_pct = mis[0]
let iup_0v9_ua = iup_ua[4]
let idn_0v9_ua = idn_ua[4]
let mismatch_0v9_pct = mis[4]
let iup_1v3_ua = iup_ua[8]
let idn_1v3_ua = idn_ua[8]
let mismatch_1v3_pct = mis[8]
print iup_0v5_ua idn_0v5_ua mismatch_0v5_pct
print iup_0v9_ua idn_0v9_ua mismatch_0v9_pct
print iup_1v3_ua idn_1v3_ua mismatch_1v3_pct
let mis_max = vecmax(abs(mis))
echo "mismatch_max_pct = $&mis_max"

* pump_en low with both steering switches towards vctrl
alterparam uon=1
alterparam don=1
alterparam en=0
reset
dc vvctrl 0.5 1.3 0.1
let leak = abs(dc3.i(vvctrl))
let leak_na = vecmax(leak) * 1e9
echo "leak_max_na = $&leak_na"

* locked state, net charge of the second reference cycle
alterparam uon=0
alterparam don=0
alterparam en=1
reset
tran 2p 40n
meas tran qnet integ i(vmeas) from=20n to=40n
let q_locked_fc = qnet * 1e15
echo "q_locked_fc = $&q_locked_fc"

* enable and disable: time from the source edge to 90 % of the nominal current and back under 10 %
meas tran t_up_on when i(vvctrl_enu)=51.84u rise=1
meas tran t_dn_on when i(vvctrl_end)=-51.84u fall=1
meas tran t_up_off when i(vvctrl_enu)=5.76u fall=1 td=20n
meas tran t_dn_off when i(vvctrl_end)=-5.76u rise=1 td=20n
meas tran iup_en avg i(vvctrl_enu) from=20n to=25n
meas tran idn_en avg i(vvctrl_end) from=20n to=25n
let enable_ns = max(t_up_on, t_dn_on) * 1e9 - 5
let disable_ns = max(t_up_off, t_dn_off) * 1e9 - 25
let iup_en_ua = iup_en * 1e6
let idn_en_ua = -idn_en * 1e6
echo "enable_ns = $&enable_ns"
echo "disable_ns = $&disable_ns"
echo "iup_en_ua = $&iup_en_ua"
echo "idn_en_ua = $&idn_en_ua"
.endc

.end
