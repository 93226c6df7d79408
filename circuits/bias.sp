* ------------------------------------------------------------------
* bias.sp  unit current, pump current DAC and nfix
* ------------------------------------------------------------------

.subckt bias icp0 icp1 icp2 icp3 vmid nfix pcp ncp vdd vss

* ------------------------------------------------------------------
* Reference dividers
* ------------------------------------------------------------------
Rmidtop  vdd      vmid     {200k*rscale}
Rmidbot  vmid     vss      {200k*rscale}
Cmid     vmid     vss      {1p*cscale}

Rqtrtop  vdd      vqtr     {250k*rscale}
Rqtrmid  vqtr     vcas     {350k*rscale}
Rqtrbot  vcas     vss      {400k*rscale}
Cqtr     vqtr     vss      {200f*cscale}
Ccas     vcas     vdd      {50f*cscale}

* ------------------------------------------------------------------
* nfix, four unit currents
* ------------------------------------------------------------------
* The 4-unit resistor hangs from vdd and is held at 3/4 VDD, so it
* carries (VDD/4)/(R/8) = 4 (VDD/2)/R and feeds the nfix diode without
* a mirror. vmid would sit below the diode voltage.
Rfix     vdd      fix_x    {21.875k*rscale}

* amplifier
Nfixinp  fix_load fix_x    fix_tail vss  nmos_slvt l=20n nfin=2  $ small pair, about 2 uA each
Nfixinn  fix_gate vqtr     fix_tail vss  nmos_slvt l=20n nfin=2
Nfixld   fix_load fix_load vdd      vdd  pmos_slvt l=20n nfin=2  $ slvt matches the output swing, offset under 5 mV
Nfixout  fix_gate fix_load vdd      vdd  pmos_slvt l=20n nfin=2
Rfixtl   fix_tail vss      {80k*rscale}
Cfixg    fix_gate vss      {200f*cscale}

* pass device and diode stack
Nfixpass fix_x    fix_gate nfix     vss  nmos_slvt l=20n nfin=16 $ needs only 0.15 V above the diode
Nfix1    nfix     nfix     fix_mid  vss  nmos_lvt  l=20n nfin=2  $ ring fixed legs mirror this stack
Nfix2    fix_mid  nfix     vss      vss  nmos_lvt  l=20n nfin=2
Cnfix    nfix     vss      {1p*cscale}

* ------------------------------------------------------------------
* Pump current DAC
* ------------------------------------------------------------------
* amplifier
Ndacinp  dac_load dac_x    dac_tail vss  nmos_slvt l=20n nfin=2  $ small pair, about 2 uA each
Ndacinn  pcp      vqtr     dac_tail vss  nmos_slvt l=20n nfin=2
Ndacld   dac_load dac_load vdd      vdd  pmos_lvt  l=20n nfin=2
Ndacout  pcp      dac_load vdd      vdd  pmos_lvt  l=20n nfin=2
Rdactl   dac_tail vss      {80k*rscale}
Cpcp     pcp      vdd      {500f*cscale}

* source stack on pcp
Ndacsa   dac_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=36  $ three pump unit stacks wide
Ndacsb   dac_x    pcp      dac_mid  vdd  pmos_lvt  l=20n nfin=36

* binary resistor ladder
* The ladder is held at 3/4 VDD and scaled by 1.5. This keeps
* I = code (VDD/2)/R and gives the source stack the drain voltage of
* the pump stacks. Switch fins scale with the bit weight to keep the
* switch share of every branch equal and the steps binary.
Rbit0    dac_x    bit0     {262.5k*rscale}
Rbit1    dac_x    bit1     {131.25k*rscale}
Rbit2    dac_x    bit2     {65.625k*rscale}
Rbit3    dac_x    bit3     {32.8125k*rscale}
Nbit0    bit0     icp0     vss      vss  nmos_lvt  l=20n nfin=2  $ about 1 % of the branch resistance
Nbit1    bit1     icp1     vss      vss  nmos_lvt  l=20n nfin=4
Nbit2    bit2     icp2     vss      vss  nmos_lvt  l=20n nfin=8
Nbit3    bit3     icp3     vss      vss  nmos_lvt  l=20n nfin=16

* ------------------------------------------------------------------
* DN reference
* ------------------------------------------------------------------
Nrefa    ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=36  $ copy of the DAC source stack
Nrefb    ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=36
Nrefcas  ncp      vcas     ref_src  vdd  pmos_slvt l=20n nfin=16  $ same drain voltage as the UP stacks
Nncpa    ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=24  $ three pump unit stacks wide
Nncpb    ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=24
Cncp     ncp      vss      {200f*cscale}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_vqtr      vqtr      vss {cwire}
Cw_fix_x     fix_x     vss {cwire}
Cw_fix_load  fix_load  vss {cwire}
Cw_fix_gate  fix_gate  vss {cwire}
Cw_fix_tail  fix_tail  vss {cwire}
Cw_fix_mid   fix_mid   vss {cwire}
Cw_dac_x     dac_x     vss {cwire}
Cw_dac_load  dac_load  vss {cwire}
Cw_dac_tail  dac_tail  vss {cwire}
Cw_dac_mid   dac_mid   vss {cwire}
Cw_bit0      bit0      vss {cwire}
Cw_bit1      bit1      vss {cwire}
Cw_bit2      bit2      vss {cwire}
Cw_bit3      bit3      vss {cwire}
Cw_ref_mid   ref_mid   vss {cwire}
Cw_ref_src   ref_src   vss {cwire}
Cw_vcas      vcas      vss {cwire}
Cw_ncp_mid   ncp_mid   vss {cwire}

.ends bias
