Junrail duty bench, unit merge case
Xcorrector clk dcc vdd 0 duty_corrector__xcorrector
.subckt duty_corrector__xcorrector clk dcc vdd vss
Ravg clk avg {300k*rscale}
Nsense_avg1 diff_avg avg tail vdd pmos_lvt l=20n nfin=1 delvtrand=1.000000e-02
Nsense_avg2 diff_avg avg tail vdd pmos_lvt l=20n nfin=1 delvtrand=-1.000000e-02
Nsense_avg3 diff_avg avg tail vdd pmos_lvt l=20n nfin=2 delvtrand=0.000000e+00
Nsense_ref1 diff_ref ref tail vdd pmos_lvt l=20n nfin=1 delvtrand=5.000000e-03
Nout1 dcc integ osrc vss nmos_rvt l=20n nfin=12
Nout2 dcc integ osrc vss nmos_rvt l=20n nfin=12
.ends duty_corrector__xcorrector
.subckt other a b
Nkeep1 a b 0 0 nmos_lvt l=20n nfin=1 delvtrand=1.000000e-02
Nkeep2 a b 0 0 nmos_lvt l=20n nfin=1 delvtrand=1.000000e-02
.ends other
.end
