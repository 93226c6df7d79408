RC step for the ngspice run checks
V1 in 0 pulse(0 0.7 10p 10p 10p 100p 200p)
R1 in out 1k
C1 out 0 10f
.tran 1p 400p
.control
run
set wr_singlescale
set wr_vecnames
wrdata spice_rc.txt v(out)
.endc
.end
