* ------------------------------------------------------------------
* mc_inverter.sp  matched-current inverter, split banded legs
* ------------------------------------------------------------------
.subckt mc_inverter in out nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 vdd vss

* ---------------------------------------------------------------- pull-up
Npa1    pa1    pbias  vdd    vdd  pmos_lvt   l=20n nfin=576 $ four unit stacks, so mismatch averages
Npb1    pu     pbias  pa1    vdd  pmos_lvt   l=20n nfin=576
Npa2    pa2    pbias  vdd    vdd  pmos_lvt   l=20n nfin=576
Npb2    pu     pbias  pa2    vdd  pmos_lvt   l=20n nfin=576
Npa3    pa3    pbias  vdd    vdd  pmos_lvt   l=20n nfin=576
Npb3    pu     pbias  pa3    vdd  pmos_lvt   l=20n nfin=576
Npa4    pa4    pbias  vdd    vdd  pmos_lvt   l=20n nfin=576
Npb4    pu     pbias  pa4    vdd  pmos_lvt   l=20n nfin=576
Nps     out    in     pu     vdd  pmos_slvt  l=20n nfin=615 $ switch gates are most of the stage load

* ---------------------------------------------------------------- pull-down
Nns     out    in     pd     vss  nmos_slvt  l=20n nfin=460 $ ratio to the pmos switch centres the duty

* base leg, fixed and tuned
Nfa1    pd     nfix   fm1    vss  nmos_lvt   l=20n nfin=176 $ mirrors the nfix diode
Nfb1    fm1    nfix   vss    vss  nmos_lvt   l=20n nfin=176
Nfa2    pd     nfix   fm2    vss  nmos_lvt   l=20n nfin=176
Nfb2    fm2    nfix   vss    vss  nmos_lvt   l=20n nfin=176
Nta1    pd     nbias  tm1    vss  nmos_slvt  l=20n nfin=30  $ slvt, low gm/Id at vmid
Ntb1    tm1    nbias  ts0    vss  nmos_slvt  l=20n nfin=30
Nta2    pd     nbias  tm2    vss  nmos_slvt  l=20n nfin=30
Ntb2    tm2    nbias  ts0    vss  nmos_slvt  l=20n nfin=30
Rt0     ts0    vss    {600*rscale}                        $ straightens the low end of the tuning law

* band legs
* Each enable sits below its stacks, so a disabled leg still hangs its
* stacks on pd. The charge that pd shares with the legs on a falling
* edge then no longer grows with the band, and the duty cycle stays
* flat over the bands.
N1fa    pd     nfix   f1     vss  nmos_lvt   l=20n nfin=39  $ band 0 to 1, a sixth of the base leg
N1fb    f1     nfix   e1     vss  nmos_lvt   l=20n nfin=39
N1ta    pd     nbias  t1     vss  nmos_slvt  l=20n nfin=6
N1tb    t1     nbias  s1     vss  nmos_slvt  l=20n nfin=6
Rt1     s1     e1     {2.4k*rscale}                       $ less degeneration than the base, for reach up
Ne1     e1     en1    vss    vss  nmos_slvt  l=20n nfin=48  $ slvt, small drop under both stacks

N2fa    pd     nfix   f2     vss  nmos_lvt   l=20n nfin=39  $ band 1 to 2
N2fb    f2     nfix   e2     vss  nmos_lvt   l=20n nfin=39
N2ta    pd     nbias  t2     vss  nmos_slvt  l=20n nfin=6
N2tb    t2     nbias  s2     vss  nmos_slvt  l=20n nfin=6
Rt2     s2     e2     {2.4k*rscale}
Ne2     e2     en2    vss    vss  nmos_slvt  l=20n nfin=48

N3fa    pd     nfix   f3     vss  nmos_lvt   l=20n nfin=39  $ band 2 to 3
N3fb    f3     nfix   e3     vss  nmos_lvt   l=20n nfin=39
N3ta    pd     nbias  t3     vss  nmos_slvt  l=20n nfin=6
N3tb    t3     nbias  s3     vss  nmos_slvt  l=20n nfin=6
Rt3     s3     e3     {2.4k*rscale}
Ne3     e3     en3    vss    vss  nmos_slvt  l=20n nfin=48

N4fa    pd     nfix   f4     vss  nmos_lvt   l=20n nfin=78  $ band 3 to 4, twice the step below
N4fb    f4     nfix   e4     vss  nmos_lvt   l=20n nfin=78
N4ta    pd     nbias  t4     vss  nmos_slvt  l=20n nfin=12
N4tb    t4     nbias  s4     vss  nmos_slvt  l=20n nfin=12
Rt4     s4     e4     {1.2k*rscale}
Ne4     e4     en4    vss    vss  nmos_slvt  l=20n nfin=96

N5fa    pd     nfix   f5     vss  nmos_lvt   l=20n nfin=78  $ band 4 to 5
N5fb    f5     nfix   e5     vss  nmos_lvt   l=20n nfin=78
N5ta    pd     nbias  t5     vss  nmos_slvt  l=20n nfin=12
N5tb    t5     nbias  s5     vss  nmos_slvt  l=20n nfin=12
Rt5     s5     e5     {1.2k*rscale}
Ne5     e5     en5    vss    vss  nmos_slvt  l=20n nfin=96

N6fa    pd     nfix   f6     vss  nmos_lvt   l=20n nfin=78  $ band 5 to 6
N6fb    f6     nfix   e6     vss  nmos_lvt   l=20n nfin=78
N6ta    pd     nbias  t6     vss  nmos_slvt  l=20n nfin=12
N6tb    t6     nbias  s6     vss  nmos_slvt  l=20n nfin=12
Rt6     s6     e6     {1.2k*rscale}
Ne6     e6     en6    vss    vss  nmos_slvt  l=20n nfin=96

N7fa    pd     nfix   f7     vss  nmos_lvt   l=20n nfin=117 $ band 6 to 7, wider for the top at ss
N7fb    f7     nfix   e7     vss  nmos_lvt   l=20n nfin=117
N7ta    pd     nbias  t7     vss  nmos_slvt  l=20n nfin=18
N7tb    t7     nbias  s7     vss  nmos_slvt  l=20n nfin=18
Rt7     s7     e7     {800*rscale}
Ne7     e7     en7    vss    vss  nmos_slvt  l=20n nfin=144

* ---------------------------------------------------------------- wire load
Cw_pa1   pa1   vss {cwire}
Cw_pa2   pa2   vss {cwire}
Cw_pa3   pa3   vss {cwire}
Cw_pa4   pa4   vss {cwire}
Cw_pu    pu    vss {cwire}
Cw_pd    pd    vss {cwire}
Cw_fm1   fm1   vss {cwire}
Cw_fm2   fm2   vss {cwire}
Cw_tm1   tm1   vss {cwire}
Cw_tm2   tm2   vss {cwire}
Cw_ts0   ts0   vss {cwire}
Cw_f1    f1    vss {cwire}
Cw_t1    t1    vss {cwire}
Cw_s1    s1    vss {cwire}
Cw_e1    e1    vss {cwire}
Cw_f2    f2    vss {cwire}
Cw_t2    t2    vss {cwire}
Cw_s2    s2    vss {cwire}
Cw_e2    e2    vss {cwire}
Cw_f3    f3    vss {cwire}
Cw_t3    t3    vss {cwire}
Cw_s3    s3    vss {cwire}
Cw_e3    e3    vss {cwire}
Cw_f4    f4    vss {cwire}
Cw_t4    t4    vss {cwire}
Cw_s4    s4    vss {cwire}
Cw_e4    e4    vss {cwire}
Cw_f5    f5    vss {cwire}
Cw_t5    t5    vss {cwire}
Cw_s5    s5    vss {cwire}
Cw_e5    e5    vss {cwire}
Cw_f6    f6    vss {cwire}
Cw_t6    t6    vss {cwire}
Cw_s6    s6    vss {cwire}
Cw_e6    e6    vss {cwire}
Cw_f7    f7    vss {cwire}
Cw_t7    t7    vss {cwire}
Cw_s7    s7    vss {cwire}
Cw_e7    e7    vss {cwire}
.ends mc_inverter
