tyrstrobe ring bench: ring with four qbufs, band, N and vctrl stepped in one run

* one transient steps through the settings named by the measures below, 18 ns each at N = 16 and 26 ns at N = 8

* supplies: the ring alone on vdd_ring so its current can be read
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vload vdd_load 0 {vdd}

* bias stand-ins: ideal sinks for iring and itrim (trim at mid code 32), ideal vmid and vctrl
iiring iring 0 pwl(0.0n 160.00u 28.0n 160.00u 28.3n 160.00u 46.0n 160.00u 46.3n 160.00u 64.0n 160.00u 64.3n 160.00u 82.0n 160.00u 82.3n 160.00u 100.0n 160.00u 100.3n 160.00u 118.0n 160.00u 118.3n 160.00u 136.0n 160.00u 136.3n 160.00u 154.0n 160.00u 154.3n 160.00u 172.0n 160.00u 172.3n 160.00u 190.0n 160.00u 190.3n 160.00u 208.0n 160.00u 208.3n 80.00u 234.0n 80.00u 234.3n 80.00u 260.0n 80.00u 260.3n 80.00u 286.0n 80.00u 286.3n 80.00u 312.0n 80.00u 312.3n 80.00u 338.0n 80.00u)
iitrim itrim 0 pwl(0.0n 4.096u 28.0n 4.096u 28.3n 4.096u 46.0n 4.096u 46.3n 4.096u 64.0n 4.096u 64.3n 4.096u 82.0n 4.096u 82.3n 4.096u 100.0n 4.096u 100.3n 4.096u 118.0n 4.096u 118.3n 4.096u 136.0n 4.096u 136.3n 4.096u 154.0n 4.096u 154.3n 4.096u 172.0n 4.096u 172.3n 4.096u 190.0n 4.096u 190.3n 4.096u 208.0n 4.096u 208.3n 2.048u 234.0n 2.048u 234.3n 2.048u 260.0n 2.048u 260.3n 2.048u 286.0n 2.048u 286.3n 2.048u 312.0n 2.048u 312.3n 2.048u 338.0n 2.048u)
vvmid vmid 0 0.9
vvctrl vctrl 0 pwl(0.0n 0.9 28.0n 0.9 28.3n 0.5 46.0n 0.5 46.3n 1.3 64.0n 1.3 64.3n 0.5 82.0n 0.5 82.3n 1.3 100.0n 1.3 100.3n 0.9 118.0n 0.9 118.3n 0.8 136.0n 0.8 136.3n 1.0 154.0n 1.0 154.3n 0.9 172.0n 0.9 172.3n 0.9 190.0n 0.9 190.3n 0.9 208.0n 0.9 208.3n 0.5 234.0n 0.5 234.3n 0.9 260.0n 0.9 260.3n 0.8 286.0n 0.8 286.3n 1.0 312.0n 1.0 312.3n 0.9 338.0n 0.9)

* band code through kit buffers
vbin0 bin0 0 pwl(0.0n 0 28.0n 0 28.3n 0 46.0n 0 46.3n 0 64.0n 0 64.3n {vdd} 82.0n {vdd} 82.3n {vdd} 100.0n {vdd} 100.3n {vdd} 118.0n {vdd} 118.3n 0 136.0n 0 136.3n 0 154.0n 0 154.3n 0 172.0n 0 172.3n {vdd} 190.0n {vdd} 190.3n {vdd} 208.0n {vdd} 208.3n {vdd} 234.0n {vdd} 234.3n {vdd} 260.0n {vdd} 260.3n 0 286.0n 0 286.3n 0 312.0n 0 312.3n 0 338.0n 0)
xbb0 bin0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
vbin1 bin1 0 pwl(0.0n 0 28.0n 0 28.3n 0 46.0n 0 46.3n 0 64.0n 0 64.3n 0 82.0n 0 82.3n 0 100.0n 0 100.3n 0 118.0n 0 118.3n 0 136.0n 0 136.3n 0 154.0n 0 154.3n 0 172.0n 0 172.3n {vdd} 190.0n {vdd} 190.3n {vdd} 208.0n {vdd} 208.3n {vdd} 234.0n {vdd} 234.3n {vdd} 260.0n {vdd} 260.3n 0 286.0n 0 286.3n 0 312.0n 0 312.3n 0 338.0n 0)
xbb1 bin1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
vbin2 bin2 0 pwl(0.0n 0 28.0n 0 28.3n 0 46.0n 0 46.3n 0 64.0n 0 64.3n 0 82.0n 0 82.3n 0 100.0n 0 100.3n 0 118.0n 0 118.3n 0 136.0n 0 136.3n 0 154.0n 0 154.3n 0 172.0n 0 172.3n {vdd} 190.0n {vdd} 190.3n {vdd} 208.0n {vdd} 208.3n {vdd} 234.0n {vdd} 234.3n {vdd} 260.0n {vdd} 260.3n 0 286.0n 0 286.3n 0 312.0n 0 312.3n 0 338.0n 0)
xbb2 bin2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vbin3 bin3 0 pwl(0.0n 0 28.0n 0 28.3n 0 46.0n 0 46.3n 0 64.0n 0 64.3n 0 82.0n 0 82.3n 0 100.0n 0 100.3n 0 118.0n 0 118.3n {vdd} 136.0n {vdd} 136.3n {vdd} 154.0n {vdd} 154.3n {vdd} 172.0n {vdd} 172.3n 0 190.0n 0 190.3n {vdd} 208.0n {vdd} 208.3n {vdd} 234.0n {vdd} 234.3n {vdd} 260.0n {vdd} 260.3n {vdd} 286.0n {vdd} 286.3n {vdd} 312.0n {vdd} 312.3n 0 338.0n 0)
xbb3 bin3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2

* qbuf mode inputs through kit buffers, held low
xbbyp 0 0 0 vdd vdd bypass sky130_fd_sc_hd__buf_2
xbstb 0 0 0 vdd vdd standby sky130_fd_sc_hd__buf_2
xbref 0 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

xring vctrl vmid iring itrim band3 band2 band1 band0 p0 p1 p2 p3 n0 n1 n2 n3 vdd_ring 0 ring

* one qbuf on each stage pair, each driving a clkbuf_8 and 50 fF
xq0 p0 n0 ref bypass standby clk0 vdd 0 qbuf
xl0 clk0 0 0 vdd_load vdd_load load0 sky130_fd_sc_hd__clkbuf_8
cwire_clk0 clk0 0 50f
xq1 p1 n1 ref bypass standby clk1 vdd 0 qbuf
xl1 clk1 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__clkbuf_8
cwire_clk1 clk1 0 50f
xq2 p2 n2 ref bypass standby clk2 vdd 0 qbuf
xl2 clk2 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__clkbuf_8
cwire_clk2 clk2 0 50f
xq3 p3 n3 ref bypass standby clk3 vdd 0 qbuf
xl3 clk3 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__clkbuf_8
cwire_clk3 clk3 0 50f

* start-up kick on one pair
.ic v(p0)=0.9 v(n0)=0

.tran 25p 338n

.save v(clk0) v(clk1) v(clk2) v(clk3) v(vdd) i(vring)

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* frequency over five cycles of clk0 at the end of each setting
meas tran ta when v(clk0)=$&half rise=1 td=17.0n
meas tran tb when v(clk0)=$&half rise=6 td=17.0n
let f_n16_b0_v09_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=35.0n
meas tran tb when v(clk0)=$&half rise=6 td=35.0n
let f_n16_b0_v05_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=53.0n
meas tran tb when v(clk0)=$&half rise=6 td=53.0n
let f_n16_b0_v13_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=71.0n
meas tran tb when v(clk0)=$&half rise=6 td=71.0n
let f_n16_b1_v05_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=89.0n
meas tran tb when v(clk0)=$&half rise=6 td=89.0n
let f_n16_b1_v13_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=107.0n
meas tran tb when v(clk0)=$&half rise=6 td=107.0n
let f_n16_b1_v09_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=125.0n
meas tran tb when v(clk0)=$&half rise=6 td=125.0n
let f_n16_b8_v08_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=143.0n
meas tran tb when v(clk0)=$&half rise=6 td=143.0n
let f_n16_b8_v10_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=161.0n
meas tran tb when v(clk0)=$&half rise=6 td=161.0n
let f_n16_b8_v09_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=179.0n
meas tran tb when v(clk0)=$&half rise=6 td=179.0n
let f_n16_b7_v09_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=197.0n
meas tran tb when v(clk0)=$&half rise=6 td=197.0n
let f_n16_b15_v09_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=216.0n
meas tran tb when v(clk0)=$&half rise=6 td=216.0n
let f_n8_b15_v05_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=242.0n
meas tran tb when v(clk0)=$&half rise=6 td=242.0n
let f_n8_b15_v09_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=268.0n
meas tran tb when v(clk0)=$&half rise=6 td=268.0n
let f_n8_b8_v08_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=294.0n
meas tran tb when v(clk0)=$&half rise=6 td=294.0n
let f_n8_b8_v10_mhz = 5/(tb-ta)/1e6
meas tran ta when v(clk0)=$&half rise=1 td=320.0n
meas tran tb when v(clk0)=$&half rise=6 td=320.0n
let f_n8_b0_v09_mhz = 5/(tb-ta)/1e6

* ring supply current
meas tran iavg16 avg i(vring) from=161.0n to=172.0n
meas tran iavg8 avg i(vring) from=268.0n to=286.0n
let i_ring_n16_ma = -iavg16*1e3
let i_ring_n8_ma = -iavg8*1e3

* phase of each stage pair against clk0 at N = 16, band 8, vmid
meas tran t0 when v(clk0)=$&half rise=2 td=161.0n
meas tran t1 when v(clk1)=$&half rise=1 td=$&t0
meas tran t2 when v(clk2)=$&half rise=1 td=$&t0
meas tran t3 when v(clk3)=$&half rise=1 td=$&t0
let period = 1/f_n16_b8_v09_mhz/1e6
let phase_p1_deg = (t1-t0)/period*360
let phase_p2_deg = (t2-t0)/period*360
let phase_p3_deg = (t3-t0)/period*360

* gain around vmid, band steps and the overlap of bands 0 and 1
let kvco_n16_mhz_per_v = (f_n16_b8_v10_mhz-f_n16_b8_v08_mhz)/0.2
let kvco_n8_mhz_per_v = (f_n8_b8_v10_mhz-f_n8_b8_v08_mhz)/0.2
let step_b0_b1_pct = (1-f_n16_b1_v09_mhz/f_n16_b0_v09_mhz)*100
let step_b7_b8_pct = (1-f_n16_b8_v09_mhz/f_n16_b7_v09_mhz)*100
let overlap_n16_b0_b1_pct = (f_n16_b1_v13_mhz-f_n16_b0_v05_mhz)/(f_n16_b1_v13_mhz-f_n16_b1_v05_mhz)*100
print f_n16_b0_v09_mhz
print f_n16_b0_v05_mhz
print f_n16_b0_v13_mhz
print f_n16_b1_v05_mhz
print f_n16_b1_v13_mhz
print f_n16_b1_v09_mhz
print f_n16_b8_v08_mhz
print f_n16_b8_v10_mhz
print f_n16_b8_v09_mhz
print f_n16_b7_v09_mhz
print f_n16_b15_v09_mhz
print f_n8_b15_v05_mhz
print f_n8_b15_v09_mhz
print f_n8_b8_v08_mhz
print f_n8_b8_v10_mhz
print f_n8_b0_v09_mhz
print i_ring_n16_ma
print i_ring_n8_ma
print phase_p1_deg
print phase_p2_deg
print phase_p3_deg
print kvco_n16_mhz_per_v
print kvco_n8_mhz_per_v
print step_b0_b1_pct
print step_b7_b8_pct
print overlap_n16_b0_b1_pct
.endc
.end
