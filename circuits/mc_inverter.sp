* ------------------------------------------------------------------
* mc_inverter.sp  matched-current inverter, banded pull-down legs
* ------------------------------------------------------------------
.subckt mc_inverter in out nleg pbias en1 en2 en3 en4 en5 en6 en7 vdd vss

* ---------------------------------------------------------------- pull-up
Np1     pu1    pbias  vdd    vdd  pmos_lvt   l=20n nfin=48 $ one stack for all bands, width also centers the duty
Np2     pu2    pbias  pu1    vdd  pmos_lvt   l=20n nfin=48
Nps     out    in     pu2    vdd  pmos_slvt  l=20n nfin=8  $ switch, small gate load on the stage before

* ---------------------------------------------------------------- pull-down
* Each enable sits above its stack, so a disabled leg adds one drain to pd.
* Charge from the enabled legs speeds the falling edge, and the pull-up
* width is chosen to offset it.
Nns     out    in     pd     vss  nmos_slvt  l=20n nfin=6  $ switch, stronger would pull the duty low
Nb1     pd     nleg   b1     vss  nmos_lvt   l=20n nfin=9  $ band 0 current, mirrors nleg
Nb2     b1     nleg   vss    vss  nmos_lvt   l=20n nfin=9

Ne1     pd     en1    e1     vss  nmos_lvt   l=20n nfin=1  $ as wide as its leg
N1a     e1     nleg   m1     vss  nmos_lvt   l=20n nfin=1  $ step from band 0 to band 1
N1b     m1     nleg   vss    vss  nmos_lvt   l=20n nfin=1

Ne2     pd     en2    e2     vss  nmos_lvt   l=20n nfin=1  $ as wide as its leg
N2a     e2     nleg   m2     vss  nmos_lvt   l=20n nfin=1  $ step from band 1 to band 2
N2b     m2     nleg   vss    vss  nmos_lvt   l=20n nfin=1

Ne3     pd     en3    e3     vss  nmos_lvt   l=20n nfin=1  $ as wide as its leg
N3a     e3     nleg   m3     vss  nmos_lvt   l=20n nfin=1  $ step from band 2 to band 3
N3b     m3     nleg   vss    vss  nmos_lvt   l=20n nfin=1

Ne4     pd     en4    e4     vss  nmos_lvt   l=20n nfin=2  $ as wide as its leg
N4a     e4     nleg   m4     vss  nmos_lvt   l=20n nfin=2  $ step from band 3 to band 4
N4b     m4     nleg   vss    vss  nmos_lvt   l=20n nfin=2

Ne5     pd     en5    e5     vss  nmos_lvt   l=20n nfin=2  $ as wide as its leg
N5a     e5     nleg   m5     vss  nmos_lvt   l=20n nfin=2  $ step from band 4 to band 5
N5b     m5     nleg   vss    vss  nmos_lvt   l=20n nfin=2

Ne6     pd     en6    e6     vss  nmos_lvt   l=20n nfin=2  $ as wide as its leg
N6a     e6     nleg   m6     vss  nmos_lvt   l=20n nfin=2  $ step from band 5 to band 6
N6b     m6     nleg   vss    vss  nmos_lvt   l=20n nfin=2

Ne7     pd     en7    e7     vss  nmos_lvt   l=20n nfin=2  $ as wide as its leg
N7a     e7     nleg   m7     vss  nmos_lvt   l=20n nfin=2  $ step from band 6 to band 7
N7b     m7     nleg   vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- wire load
Cw_pu1   pu1   vss {cwire}
Cw_pu2   pu2   vss {cwire}
Cw_pd    pd    vss {cwire}
Cw_b1    b1    vss {cwire}
Cw_e1    e1    vss {cwire}
Cw_m1    m1    vss {cwire}
Cw_e2    e2    vss {cwire}
Cw_m2    m2    vss {cwire}
Cw_e3    e3    vss {cwire}
Cw_m3    m3    vss {cwire}
Cw_e4    e4    vss {cwire}
Cw_m4    m4    vss {cwire}
Cw_e5    e5    vss {cwire}
Cw_m5    m5    vss {cwire}
Cw_e6    e6    vss {cwire}
Cw_m6    m6    vss {cwire}
Cw_e7    e7    vss {cwire}
Cw_m7    m7    vss {cwire}
.ends mc_inverter
