tyrstrobe qbuf bench: ring-driven quadrature buffers near 800 MHz, then bypass, then standby

* supplies: the clkbuf_8 loads sit on their own supply
vsup vdd 0 {vdd}
vload vdd_load 0 {vdd}

* ring at N = 16, band 5, trim at mid code; ideal bench sinks stand in for the bias
iiring iring 0 160u
iitrim itrim 0 4.096u
vvmid vmid 0 0.9
vvctrl vctrl 0 0.95
xbb3 0 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xbb2 vdd 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbb1 0 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbb0 vdd 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xring vctrl vmid iring itrim band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring

* mode inputs and the bypass reference through kit buffers
* bypass from 22 ns to 38 ns, standby from 38 ns on
vbyp byp_in 0 pwl(0 0 22n 0 22.1n {vdd} 38n {vdd} 38.1n 0)
vstb stb_in 0 pwl(0 0 38n 0 38.1n {vdd})
vref ref_in 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
xbbyp byp_in 0 0 vdd vdd bypass sky130_fd_sc_hd__buf_2
xbstb stb_in 0 0 vdd vdd standby sky130_fd_sc_hd__buf_2
xbref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* the four phases as the top connects them, plus the divider tap and the dummy
xq0 p0 n0 ref bypass standby clk0 vdd 0 qbuf
xq90 p2 n2 ref bypass standby clk90 vdd 0 qbuf
xq180 n0 p0 ref bypass standby clk180 vdd 0 qbuf
xq270 n2 p2 ref bypass standby clk270 vdd 0 qbuf
xq45 p1 n1 ref bypass standby clk45 vdd 0 qbuf
xq135 p3 n3 ref bypass standby clk135 vdd 0 qbuf

* each output drives a clkbuf_8 and 50 fF of wire
xl0 clk0 0 0 vdd_load vdd_load load0 sky130_fd_sc_hd__clkbuf_8
xl90 clk90 0 0 vdd_load vdd_load load90 sky130_fd_sc_hd__clkbuf_8
xl180 clk180 0 0 vdd_load vdd_load load180 sky130_fd_sc_hd__clkbuf_8
xl270 clk270 0 0 vdd_load vdd_load load270 sky130_fd_sc_hd__clkbuf_8
xl45 clk45 0 0 vdd_load vdd_load load45 sky130_fd_sc_hd__clkbuf_8
xl135 clk135 0 0 vdd_load vdd_load load135 sky130_fd_sc_hd__clkbuf_8
cwire_clk0 clk0 0 50f
cwire_clk90 clk90 0 50f
cwire_clk180 clk180 0 50f
cwire_clk270 clk270 0 50f
cwire_clk45 clk45 0 50f
cwire_clk135 clk135 0 50f

* start-up kick on one pair
.ic v(p0)=0.9 v(n0)=0

.tran 10p 46n
.save v(clk0) v(clk90) v(clk180) v(clk270) v(p0) v(n0) v(vdd)

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* one cycle of the four phases from 14 ns
meas tran t0 when v(clk0)=$&half rise=1 td=14n
meas tran t90 when v(clk90)=$&half rise=1 td=$&t0
meas tran t180 when v(clk180)=$&half rise=1 td=$&t0
meas tran t270 when v(clk270)=$&half rise=1 td=$&t0
meas tran t360 when v(clk0)=$&half rise=2 td=14n
let period = t360-t0
let freq_mhz = 1e-6/period
let quarter = period/4
let e1 = abs(t90-t0-quarter)
let e2 = abs(t180-t90-quarter)
let e3 = abs(t270-t180-quarter)
let e4 = abs(t360-t270-quarter)
compose spacing values e1 e2 e3 e4
let quad_error_ps = vecmax(spacing)*1e12

* duty of each phase over the same cycle
meas tran f0 when v(clk0)=$&half fall=1 td=$&t0
meas tran f90 when v(clk90)=$&half fall=1 td=$&t90
meas tran f180 when v(clk180)=$&half fall=1 td=$&t180
meas tran f270 when v(clk270)=$&half fall=1 td=$&t270
let d0 = (f0-t0)/period*100
let d90 = (f90-t90)/period*100
let d180 = (f180-t180)/period*100
let d270 = (f270-t270)/period*100
compose duties values d0 d90 d180 d270
let duty_pct = d0
let duty_min_pct = vecmin(duties)
let duty_max_pct = vecmax(duties)

* delay from the ring's differential crossing to clk0
meas tran tx when v(p0)=v(n0) rise=1 td=14n
meas tran tq when v(clk0)=$&half rise=1 td=$&tx
let delay_ps = (tq-tx)*1e12

* bypass: ref is high from 24 ns to 28 ns and low from 28 ns to 32 ns
meas tran out_bypass_high_v find v(clk0) at=27.5n
meas tran out_bypass_low_v find v(clk0) at=31.5n
meas tran out_bypass_180_high_v find v(clk180) at=27.5n

* standby
meas tran out_standby_v max v(clk0) from=41n to=46n

print freq_mhz quad_error_ps duty_pct duty_min_pct duty_max_pct delay_ps
.endc
.end
