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
* input pair
* Any gap between dummy and out is shared through up_sw and dn_sw at
* every reset, 0.0026 fC a millivolt at ss. Each side is therefore
* built from one-fin units, and 64 bring the pair's own offset to about
* 3 mV sigma. A side shares all its nodes and is joined into one device
* in nominal decks.
Nbufinp1   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp2   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp3   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp4   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp5   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp6   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp7   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp8   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp9   buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp10  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp11  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp12  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp13  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp14  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp15  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp16  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp17  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp18  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp19  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp20  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp21  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp22  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp23  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp24  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp25  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp26  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp27  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp28  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp29  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp30  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp31  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp32  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp33  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp34  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp35  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp36  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp37  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp38  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp39  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp40  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp41  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp42  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp43  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp44  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp45  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp46  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp47  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp48  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp49  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp50  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp51  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp52  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp53  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp54  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp55  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp56  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp57  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp58  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp59  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp60  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp61  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp62  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp63  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinp64  buf_load     out          buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64, slvt works with out at 0.2 V
Nbufinn1   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn2   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn3   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn4   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn5   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn6   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn7   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn8   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn9   dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn10  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn11  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn12  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn13  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn14  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn15  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn16  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn17  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn18  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn19  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn20  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn21  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn22  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn23  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn24  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn25  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn26  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn27  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn28  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn29  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn30  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn31  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn32  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn33  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn34  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn35  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn36  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn37  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn38  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn39  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn40  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn41  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn42  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn43  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn44  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn45  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn46  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn47  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn48  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn49  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn50  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn51  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn52  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn53  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn54  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn55  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn56  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn57  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn58  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn59  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn60  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn61  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn62  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn63  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64
Nbufinn64  dummy        dummy        buf_tail     vss  nmos_slvt l=20n nfin=1  $ 1 of 64

* loads
* One-fin loads run in weak inversion, so their gm nearly equals the
* pair's and they need as many units. Stacked units had a lower share
* but left their mid nodes floating with DN steered into dummy, and the
* pump bench's DC sweep then lost its operating point.
Nbufld1    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld2    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld3    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld4    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld5    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld6    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld7    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld8    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld9    buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld10   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld11   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld12   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld13   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld14   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld15   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld16   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld17   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld18   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld19   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld20   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld21   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld22   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld23   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld24   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld25   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld26   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld27   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld28   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld29   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld30   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld31   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld32   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld33   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld34   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld35   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld36   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld37   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld38   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld39   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld40   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld41   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld42   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld43   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld44   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld45   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld46   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld47   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld48   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld49   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld50   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld51   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld52   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld53   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld54   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld55   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld56   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld57   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld58   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld59   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld60   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld61   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld62   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld63   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufld64   buf_load     buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64, rvt puts the balanced output near vmid
Nbufout1   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout2   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout3   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout4   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout5   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout6   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout7   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout8   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout9   dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout10  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout11  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout12  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout13  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout14  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout15  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout16  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout17  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout18  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout19  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout20  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout21  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout22  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout23  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout24  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout25  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout26  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout27  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout28  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout29  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout30  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout31  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout32  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout33  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout34  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout35  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout36  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout37  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout38  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout39  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout40  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout41  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout42  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout43  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout44  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout45  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout46  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout47  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout48  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout49  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout50  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout51  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout52  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout53  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout54  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout55  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout56  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout57  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout58  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout59  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout60  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout61  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout62  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout63  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64
Nbufout64  dummy        buf_load     vdd          vdd  pmos_rvt  l=20n nfin=1  $ 1 of 64

* tail
* Units of the ncp diode, 16 against its 24, give 2/3 Icp at every code.
* 16 rather than 12 lower the pair's 1/gm by a quarter, and with it the
* offset that the pump's own UP-DN mismatch leaves on dummy (below).
Nbuftl1a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl1b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl2a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl2b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl3a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl3b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl4a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl4b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl5a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl5b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl6a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl6b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl7a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl7b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl8a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl8b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl9a   buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl9b   buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl10a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl10b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl11a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl11b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl12a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl12b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl13a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl13b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl14a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl14b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl15a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl15b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl16a  buf_tail     ncp          buf_tail_mid vss  nmos_lvt  l=20n nfin=1  $ 1 of 16
Nbuftl16b  buf_tail_mid ncp          vss          vss  nmos_lvt  l=20n nfin=1  $ 1 of 16

* output
* While idle both currents run into dummy, so the pump's UP-DN mismatch
* offsets dummy by that current times the pair's 1/gm (about 3 kohm
* at tt). More pair units do not cut this share.
Cdummy     dummy        vss          {200f*cscale}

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
Cw_up_mid       up_mid       vss {cwire}
Cw_up_src       up_src       vss {cwire}
Cw_up_hold      up_hold      vss {cwire}
Cw_up_cas       up_cas       vss {cwire}
Cw_up_sw        up_sw        vss {cwire}
Cw_dn_mid       dn_mid       vss {cwire}
Cw_dn_src       dn_src       vss {cwire}
Cw_dn_sw        dn_sw        vss {cwire}
Cw_dn_hold      dn_hold      vss {cwire}
Cw_dn_cas       dn_cas       vss {cwire}
Cw_parkb        parkb        vss {cwire}
Cw_up_bias      up_bias      vss {cwire}
Cw_dn_bias      dn_bias      vss {cwire}
Cw_dummy        dummy        vss {cwire}
Cw_buf_load     buf_load     vss {cwire}
Cw_buf_tail     buf_tail     vss {cwire}
Cw_buf_tail_mid buf_tail_mid vss {cwire}
Cw_forceb       forceb       vss {cwire}
Cw_stiff_top    stiff_top    vss {cwire}
Cw_stiff_bot    stiff_bot    vss {cwire}

.ends charge_pump
