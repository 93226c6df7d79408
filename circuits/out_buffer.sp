* ------------------------------------------------------------------
* out_buffer.sp  four-stage CMOS taper from a ring node
* ------------------------------------------------------------------

.subckt out_buffer in dcc out vdd vss

* ---------------------------------------------------------------- input coupling

* ph0 is coupled in, and gate sits at vdd/2 plus 0.56 of the way to dcc.
* Even with dcc at a rail the first stage's threshold stays between 18
* and 81 % of ph0's swing, so clk toggles whatever the corrector does.
* With no edges on in, the stage sees that divided level at DC, and the
* corrector parks dcc at vss to keep clk low.
Ccouple       in       gate     {10f*cscale}                    $ ten times the gate load, 8 % loss of swing
Rdcc          gate     dcc      {600k*rscale}                   $ with the divider, 43 MHz high-pass corner
Rup           gate     vdd      {1.5meg*rscale}
Rdown         gate     vss      {1.5meg*rscale}

* ---------------------------------------------------------------- first stage

* The ring dummy loads copy this gate load, so keep six single-fin units.
Nfirst_n1     first    gate     vss   vss   nmos_lvt   l=20n nfin=1     $ unit, averages mismatch
Nfirst_n2     first    gate     vss   vss   nmos_lvt   l=20n nfin=1
Nfirst_n3     first    gate     vss   vss   nmos_lvt   l=20n nfin=1
Nfirst_n4     first    gate     vss   vss   nmos_lvt   l=20n nfin=1
Nfirst_n5     first    gate     vss   vss   nmos_lvt   l=20n nfin=1
Nfirst_n6     first    gate     vss   vss   nmos_lvt   l=20n nfin=1
Nfirst_p1     first    gate     vdd   vdd   pmos_lvt   l=20n nfin=1     $ unit, averages mismatch
Nfirst_p2     first    gate     vdd   vdd   pmos_lvt   l=20n nfin=1
Nfirst_p3     first    gate     vdd   vdd   pmos_lvt   l=20n nfin=1
Nfirst_p4     first    gate     vdd   vdd   pmos_lvt   l=20n nfin=1
Nfirst_p5     first    gate     vdd   vdd   pmos_lvt   l=20n nfin=1
Nfirst_p6     first    gate     vdd   vdd   pmos_lvt   l=20n nfin=1

* ---------------------------------------------------------------- second stage

Nsecond_n1    second   first    vss   vss   nmos_lvt   l=20n nfin=3     $ unit, fanout 3 from the first stage
Nsecond_n2    second   first    vss   vss   nmos_lvt   l=20n nfin=3
Nsecond_n3    second   first    vss   vss   nmos_lvt   l=20n nfin=3
Nsecond_n4    second   first    vss   vss   nmos_lvt   l=20n nfin=3
Nsecond_n5    second   first    vss   vss   nmos_lvt   l=20n nfin=3
Nsecond_n6    second   first    vss   vss   nmos_lvt   l=20n nfin=3
Nsecond_p1    second   first    vdd   vdd   pmos_lvt   l=20n nfin=3     $ unit, fanout 3 from the first stage
Nsecond_p2    second   first    vdd   vdd   pmos_lvt   l=20n nfin=3
Nsecond_p3    second   first    vdd   vdd   pmos_lvt   l=20n nfin=3
Nsecond_p4    second   first    vdd   vdd   pmos_lvt   l=20n nfin=3
Nsecond_p5    second   first    vdd   vdd   pmos_lvt   l=20n nfin=3
Nsecond_p6    second   first    vdd   vdd   pmos_lvt   l=20n nfin=3

* ---------------------------------------------------------------- taper

* Stage delays are kept close, because each output edge then passes through
* two pmos and two nmos transitions of similar weight and a corner shift in
* the pmos to nmos ratio cancels. The third stage pmos centers the duty
* cycle for 30 ps input edges.
Nthird_n      third    second   vss   vss   nmos_lvt   l=20n nfin=12
Nthird_p      third    second   vdd   vdd   pmos_lvt   l=20n nfin=18    $ duty trim
Nfinal_n      out      third    vss   vss   nmos_lvt   l=20n nfin=52
Nfinal_p      out      third    vdd   vdd   pmos_lvt   l=20n nfin=68    $ matches the nmos edge into 20 fF

* ---------------------------------------------------------------- wire loads

Cw_gate       gate     vss   {cwire}
Cw_first      first    vss   {cwire}
Cw_second     second   vss   {cwire}
Cw_third      third    vss   {cwire}

.ends out_buffer
