* ------------------------------------------------------------------
* charge_pump.sp  current-steering charge pump with dummy replica
* ------------------------------------------------------------------

.subckt charge_pump up upb dn dnb park force vmid out pcp ncp vdd vss

* ------------------------------------------------------------------
* UP current source
* ------------------------------------------------------------------
* unit stacks on pcp
* Every unit draws its own threshold offset, so the group's offset falls
* as one over the root of the count. The units share their mid node, so
* a nominal deck joins the upper and the lower devices into one each.
* The 36 fins in all keep Vdsat low with out at 0.5 V.
Nup1a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup1b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup2a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup2b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup3a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup3b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup4a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup4b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup5a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup5b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup6a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup6b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup7a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup7b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup8a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup8b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup9a   up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup9b   up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup10a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup10b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup11a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup11b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup12a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup12b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup13a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup13b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup14a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup14b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup15a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup15b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup16a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup16b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup17a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup17b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup18a  up_mid   pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all
Nup18b  up_src   pcp      up_mid   vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, 36 fins in all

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
* 24 one-fin units on a shared mid node, as in UP. The 24 fins keep
* Vdsat low with out at 0.2 V.
Ndn1a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn1b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn2a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn2b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn3a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn3b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn4a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn4b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn5a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn5b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn6a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn6b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn7a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn7b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn8a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn8b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn9a   dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn9b   dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn10a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn10b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn11a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn11b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn12a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn12b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn13a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn13b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn14a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn14b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn15a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn15b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn16a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn16b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn17a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn17b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn18a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn18b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn19a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn19b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn20a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn20b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn21a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn21b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn22a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn22b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn23a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn23b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn24a  dn_mid   ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all
Ndn24b  dn_src   ncp      dn_mid   vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, 24 fins in all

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
Cw_up_mid    up_mid    vss {cwire}
Cw_up_src    up_src    vss {cwire}
Cw_up_hold   up_hold   vss {cwire}
Cw_up_cas    up_cas    vss {cwire}
Cw_up_sw     up_sw     vss {cwire}
Cw_dn_mid    dn_mid    vss {cwire}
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
