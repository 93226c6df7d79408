Deck with an unknown model, which ngspice must refuse
V1 in 0 0.7
N1 out in 0 0 nokit_nmos l=20n nfin=1
R1 in out 1k
.tran 1p 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata spice_rc.txt v(out)
.endc
.end
