* pulse into an RC
v1 in 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 in out 1k
c1 out 0 0.3p
.control
set num_threads=1
set noaskquit
set wr_singlescale
save v(out)
.endc
.end
