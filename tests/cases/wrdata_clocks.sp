Two 200 MHz clocks for the wrdata reader
* fb lags ref by 150 ps; both swing 0 to 1.8 V with 100 ps edges and 2.5 ns high
vref ref 0 pulse(0 1.8 1n 100p 100p 2.4n 5n)
vfb fb 0 pulse(0 1.8 1.15n 100p 100p 2.4n 5n)
rref ref 0 1k
rfb fb 0 1k

.control
set num_threads=1
tran 0.5n 21n
wrdata wrdata_paired.txt v(ref) v(fb)
set wr_singlescale
set wr_vecnames
wrdata wrdata_single.txt v(ref) v(fb)
.endc
.end
