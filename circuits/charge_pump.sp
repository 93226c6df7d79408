* ------------------------------------------------------------------
* charge_pump.sp  current-steering charge pump with dummy replica
* ------------------------------------------------------------------

.subckt charge_pump up upb dn dnb park force vmid out pcp ncp vdd vss

* ------------------------------------------------------------------
* UP current source
* ------------------------------------------------------------------
* unit stacks on pcp
Nup1a   up_mid1  pcp      vdd      vdd  pmos_lvt  l=20n nfin=12  $ wide for low Vdsat at out = 0.5 V
Nup1b   up_src   pcp      up_mid1  vdd  pmos_lvt  l=20n nfin=12
Nup2a   up_mid2  pcp      vdd      vdd  pmos_lvt  l=20n nfin=12
Nup2b   up_src   pcp      up_mid2  vdd  pmos_lvt  l=20n nfin=12
Nup3a   up_mid3  pcp      vdd      vdd  pmos_lvt  l=20n nfin=12
Nup3b   up_src   pcp      up_mid3  vdd  pmos_lvt  l=20n nfin=12

* park and force break
Nuppark up_hold  park     up_src   vdd  pmos_rvt  l=20n nfin=48  $ rvt for leakage at 125 C, wide for a 5 mV drop
Nupforc up_cas   force    up_hold  vdd  pmos_rvt  l=20n nfin=48

* cascode and steering
Nupcas  up_sw    up_bias  up_cas   vdd  pmos_slvt l=20n nfin=32  $ low Vsg leaves headroom for the stacks
Nupout  out      upb      up_sw    vdd  pmos_slvt l=20n nfin=8   $ about 20 mV drop at 20 uA, 8 fins of PFD load
Nupdum  dummy    up       up_sw    vdd  pmos_slvt l=20n nfin=8

* ------------------------------------------------------------------
* DN current source
* ------------------------------------------------------------------
* unit stacks on ncp
Ndn1a   dn_mid1  ncp      vss      vss  nmos_lvt  l=20n nfin=8   $ wide for low Vdsat at out = 0.2 V
Ndn1b   dn_src   ncp      dn_mid1  vss  nmos_lvt  l=20n nfin=8
Ndn2a   dn_mid2  ncp      vss      vss  nmos_lvt  l=20n nfin=8
Ndn2b   dn_src   ncp      dn_mid2  vss  nmos_lvt  l=20n nfin=8
Ndn3a   dn_mid3  ncp      vss      vss  nmos_lvt  l=20n nfin=8
Ndn3b   dn_src   ncp      dn_mid3  vss  nmos_lvt  l=20n nfin=8

* park and force break
* Series switches, as in UP, so that the cascode gate holds its level
* through park and force and DN returns at once.
Ndnpark dn_hold  parkb    dn_src   vss  nmos_rvt  l=20n nfin=48  $ rvt for leakage at 125 C
Ndnforc dn_cas   forceb   dn_hold  vss  nmos_rvt  l=20n nfin=48

* cascode and steering
Ndncas  dn_sw    dn_bias  dn_cas   vss  nmos_lvt  l=20n nfin=32
Ndnout  out      dn       dn_sw    vss  nmos_slvt l=20n nfin=8   $ matches the UP pair load on the PFD
Ndndum  dummy    dnb      dn_sw    vss  nmos_slvt l=20n nfin=8

* park inverter
Nprkinp parkb    park     vdd      vdd  pmos_lvt  l=20n nfin=1   $ static control, minimum size
Nprkinn parkb    park     vss      vss  nmos_lvt  l=20n nfin=1

* ------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------
* The UP gate sits at 0.4 VDD and the DN gate at 0.7 VDD, which leaves
* about 0.2 V across each stack. Near the ends of the out range the
* cascodes drop into triode and the stacks alone hold the current.
Rupbtop vdd      up_bias  {600k*rscale}
Rupbbot up_bias  vss      {400k*rscale}
Cupb    up_bias  vdd      {50f*cscale}
Rdnbtop vdd      dn_bias  {300k*rscale}
Rdnbbot dn_bias  vss      {700k*rscale}
Cdnb    dn_bias  vss      {50f*cscale}

* ------------------------------------------------------------------
* Dummy replica amplifier
* ------------------------------------------------------------------
Nbufinp buf_load out      buf_tail vss  nmos_slvt l=20n nfin=4   $ slvt so the pair still works with out at 0.2 V
Nbufinn dummy    dummy    buf_tail vss  nmos_slvt l=20n nfin=4
Nbufld  buf_load buf_load vdd      vdd  pmos_rvt  l=20n nfin=4   $ rvt puts the balanced output near vmid
Nbufout dummy    buf_load vdd      vdd  pmos_rvt  l=20n nfin=4
Nbuftl  buf_tail ncp      vss      vss  nmos_lvt  l=20n nfin=6   $ tail current follows Icp at every code
Cdummy  dummy    vss      {200f*cscale}

* ------------------------------------------------------------------
* Force to vmid
* ------------------------------------------------------------------
Nfrcinp forceb   force    vdd      vdd  pmos_lvt  l=20n nfin=1   $ static control, minimum size
Nfrcinn forceb   force    vss      vss  nmos_lvt  l=20n nfin=1
Ntgn    out      force    vmid     vss  nmos_lvt  l=20n nfin=16  $ lvt keeps the off leakage from nbias below 1 nA
Ntgp    out      forceb   vmid     vdd  pmos_lvt  l=20n nfin=16

* Stiffen vmid while forced
* The bias divider is too weak to charge C1 in the start wait, so a
* low-value divider is switched onto vmid while forced. At 1 kohm a side
* vmid took 520 ns at ss to come within 2 mV after power-up, most of the
* start wait.
Nstfp   stiff_top forceb  vdd      vdd  pmos_rvt  l=20n nfin=64  $ 64 to 48 fins equalises on-resistance at tt
Rstftop stiff_top vmid    {500*rscale}                         $ 0.7 mA, only while forced
Rstfbot vmid     stiff_bot {500*rscale}
Nstfn   stiff_bot force   vss      vss  nmos_rvt  l=20n nfin=48

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_up_mid1   up_mid1   vss {cwire}
Cw_up_mid2   up_mid2   vss {cwire}
Cw_up_mid3   up_mid3   vss {cwire}
Cw_up_src    up_src    vss {cwire}
Cw_up_hold   up_hold   vss {cwire}
Cw_up_cas    up_cas    vss {cwire}
Cw_up_sw     up_sw     vss {cwire}
Cw_dn_mid1   dn_mid1   vss {cwire}
Cw_dn_mid2   dn_mid2   vss {cwire}
Cw_dn_mid3   dn_mid3   vss {cwire}
Cw_dn_src    dn_src    vss {cwire}
Cw_dn_sw     dn_sw     vss {cwire}
Cw_dn_hold   dn_hold   vss {cwire}
Cw_dn_cas    dn_cas    vss {cwire}
Cw_parkb     parkb     vss {cwire}
Cw_up_bias   up_bias   vss {cwire}
Cw_dn_bias   dn_bias   vss {cwire}
Cw_dummy     dummy     vss {cwire}
Cw_buf_load  buf_load  vss {cwire}
Cw_buf_tail  buf_tail  vss {cwire}
Cw_forceb    forceb    vss {cwire}
Cw_stiff_top stiff_top vss {cwire}
Cw_stiff_bot stiff_bot vss {cwire}

.ends charge_pump
