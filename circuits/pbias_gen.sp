* ------------------------------------------------------------------
* pbias_gen.sp  replica loop that sets the pull-up bias
* ------------------------------------------------------------------
.subckt pbias_gen nbias nfix vmid en1 en2 en3 en4 en5 en6 en7 force pbias vdd vss

* ---------------------------------------------------------------- replica half cell
Xrep    rep    rep    nbias  nfix   pbias  en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter

* ---------------------------------------------------------------- mode
Nfrcp   forceb force  vdd    vdd  pmos_lvt   l=20n nfin=1
Nfrcn   forceb force  vss    vss  nmos_lvt   l=20n nfin=1

* ---------------------------------------------------------------- input pair
Nia1    da     rep    ia1    vss  nmos_slvt  l=20n nfin=240 $ wide: low input noise, and tail headroom in fast mode
Nia2    ia1    rep    tail   vss  nmos_slvt  l=20n nfin=240
Nia3    da     rep    ia3    vss  nmos_slvt  l=20n nfin=240
Nia4    ia3    rep    tail   vss  nmos_slvt  l=20n nfin=240
Nib1    pbias  vmid   ib1    vss  nmos_slvt  l=20n nfin=240
Nib2    ib1    vmid   tail   vss  nmos_slvt  l=20n nfin=240
Nib3    pbias  vmid   ib3    vss  nmos_slvt  l=20n nfin=240
Nib4    ib3    vmid   tail   vss  nmos_slvt  l=20n nfin=240

* ---------------------------------------------------------------- load mirror
* The slow mirror runs near the ring's pull-up current density, so the
* diode sits close to pbias and the systematic offset is small. The wide
* mirror joins it only in fast mode. Left on in slow mode, it would run
* far below that density, and at 125 C the offset would move pbias by
* several millivolts between the modes.
Nma1    ma     da     vdd    vdd  pmos_lvt   l=20n nfin=12
Nma2    da     da     ma     vdd  pmos_lvt   l=20n nfin=12
Nmb1    mb     da     vdd    vdd  pmos_lvt   l=20n nfin=12
Nmb2    pbias  da     mb     vdd  pmos_lvt   l=20n nfin=12
Nwa0    wa0    forceb vdd    vdd  pmos_rvt   l=20n nfin=2400 $ rvt, low leakage at 125 C while off
Nwa1    wa1    da     wa0    vdd  pmos_lvt   l=20n nfin=2400
Nwa2    da     da     wa1    vdd  pmos_lvt   l=20n nfin=2400
Nwb0    wb0    forceb vdd    vdd  pmos_rvt   l=20n nfin=2400
Nwb1    wb1    da     wb0    vdd  pmos_lvt   l=20n nfin=2400
Nwb2    pbias  da     wb1    vdd  pmos_lvt   l=20n nfin=2400

* ---------------------------------------------------------------- tail
* The tail current is a copy of the pull-up current taken from pbias,
* so the amplifier gain follows the band and cancels most of the band
* dependence of the replica gain. rvt sources also flatten the loop
* gain over the corners, because their share of the lvt current grows
* with temperature. The ring's pull-up gates leak a few nanoamperes into
* pbias, which the slow amplifier sinks, and through this tail that
* leaves an open-loop pole near 300 Hz in the right half plane. The
* closed loop is stable because the DC loop gain is several thousand.
Nsa     sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=36   $ slow mode, unity gain 0.3 to 1.4 MHz
Nsb     tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=36
Nfs     fs     forceb vdd    vdd  pmos_rvt   l=20n nfin=3400
Nfa     fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=9400 $ fast mode, 260 times the slow source
Nfb     tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=9400
Ntd1    tb     tb     td     vss  nmos_lvt   l=20n nfin=2400
Ntd2    td     tb     vss    vss  nmos_lvt   l=20n nfin=2400
Nta1    tail   tb     ta     vss  nmos_lvt   l=20n nfin=2400
Nta2    ta     tb     vss    vss  nmos_lvt   l=20n nfin=2400

* ---------------------------------------------------------------- start
* With pbias at vdd every tail source above is off and the amplifier
* would hold there, as it does when vdd ramps with Cp holding pbias to
* it. nfix stacks keep a tail current flowing whatever pbias is: one
* unit always, so the amplifier can always pull pbias down, and 320 more
* in fast mode. With 32 (about 50 uA) pbias left vdd at only 0.25 V/us
* after a supply ramp and took over a microsecond to reach the replica's
* level. With 320 (about 500 uA into Cp once nfix is up) it gets there
* about 100 ns after the ramp at tt. The switch is off in slow mode, so
* the slow amplifier keeps its current and noise.
Nst1    tail   nfix   st     vss  nmos_lvt   l=20n nfin=1   $ one ring leg unit, about 1.6 uA
Nst2    st     nfix   vss    vss  nmos_lvt   l=20n nfin=1
Nsf0    tail   force  sf0    vss  nmos_rvt   l=20n nfin=320 $ fast mode only; rvt, low leakage into the slow tail at 125 C
Nsf1    sf0    nfix   sf1    vss  nmos_lvt   l=20n nfin=320 $ about 500 uA, half the fast tail, for a start within 300 ns
Nsf2    sf1    nfix   vss    vss  nmos_lvt   l=20n nfin=320

* ---------------------------------------------------------------- compensation
Cp      pbias  vdd    {200p*cscale}                         $ dominant pole, and pbias follows vdd

* ---------------------------------------------------------------- wire load
Cw_rep    rep    vss {cwire}
Cw_forceb forceb vss {cwire}
Cw_ia1    ia1    vss {cwire}
Cw_ia3    ia3    vss {cwire}
Cw_ib1    ib1    vss {cwire}
Cw_ib3    ib3    vss {cwire}
Cw_tail   tail   vss {cwire}
Cw_da     da     vss {cwire}
Cw_ma     ma     vss {cwire}
Cw_mb     mb     vss {cwire}
Cw_wa0    wa0    vss {cwire}
Cw_wa1    wa1    vss {cwire}
Cw_wb0    wb0    vss {cwire}
Cw_wb1    wb1    vss {cwire}
Cw_sa     sa     vss {cwire}
Cw_tb     tb     vss {cwire}
Cw_fs     fs     vss {cwire}
Cw_fa     fa     vss {cwire}
Cw_td     td     vss {cwire}
Cw_ta     ta     vss {cwire}
Cw_st     st     vss {cwire}
Cw_sf0    sf0    vss {cwire}
Cw_sf1    sf1    vss {cwire}
.ends pbias_gen
