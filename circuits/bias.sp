* ------------------------------------------------------------------
* bias.sp  unit current, pump current DAC and nfix
* ------------------------------------------------------------------

.subckt bias icp0 icp1 icp2 icp3 force vmid nfix pcp ncp vdd vss

* ------------------------------------------------------------------
* Reference dividers
* ------------------------------------------------------------------
Rmidtop  vdd      vmid     {10k*rscale}                        $ low, for 9 nV/rtHz and a 250 ns start
Rmidbot  vmid     vss      {10k*rscale}
Cmid     vmid     vss      {50p*cscale}                        $ pole near 640 kHz, far below the loop bandwidth

Rqtrtop  vdd      vqtr     {250k*rscale}
Rqtrmid  vqtr     vcas     {350k*rscale}
Rqtrbot  vcas     vss      {400k*rscale}
Cqtr     vqtr     vss      {200f*cscale}
Ccas     vcas     vdd      {50f*cscale}

* ------------------------------------------------------------------
* nfix, 160 unit currents, filtered
* ------------------------------------------------------------------
* The 160-unit resistor hangs from vdd and is held at 3/4 VDD, so it
* carries (VDD/4)/(R/320) = 160 (VDD/2)/R and feeds the nfix diode without
* a mirror. vmid would sit below the diode voltage.
Rfix     vdd      fix_x    {546.875*rscale}

* amplifier
Nfixinp  fix_load fix_x    fix_tail vss  nmos_slvt l=20n nfin=2  $ small pair, about 2 uA each
Nfixinn  fix_gate vqtr     fix_tail vss  nmos_slvt l=20n nfin=2
Nfixld   fix_load fix_load vdd      vdd  pmos_slvt l=20n nfin=2  $ slvt matches the output swing, offset under 5 mV
Nfixout  fix_gate fix_load vdd      vdd  pmos_slvt l=20n nfin=2
Rfixtl   fix_tail vss      {80k*rscale}
Cfixg    fix_gate vss      {200f*cscale}

* pass device and diode stack
Nfixpass fix_x    fix_gate fix_dio  vss  nmos_slvt l=20n nfin=256 $ needs only 0.15 V above the diode
Nfix1a   fix_dio  fix_dio  fix_mid1 vss  nmos_lvt  l=20n nfin=100 $ two unit stacks, 1.6 uA a fin like the ring legs
Nfix2a   fix_mid1 fix_dio  vss      vss  nmos_lvt  l=20n nfin=100
Nfix1b   fix_dio  fix_dio  fix_mid2 vss  nmos_lvt  l=20n nfin=100
Nfix2b   fix_mid2 fix_dio  vss      vss  nmos_lvt  l=20n nfin=100
Cfixdio  fix_dio  vss      {1p*cscale}

* low-pass to the ring
* The pole lies near 16 kHz (25 kHz at ff), far below the loop
* bandwidth, so the diode and amplifier noise never reaches the legs.
* 100 kohm keeps the shift from the ring's gate current well under a
* millivolt. force closes the bypass during the start wait and band
* search, which lets the filter capacitor charge from the diode in tens
* of nanoseconds instead of the 10 us time constant.
Rfilt    fix_dio  nfix     {100k*rscale}
Cfilt    nfix     vss      {100p*cscale}
Nfixbyp  fix_dio  force    nfix     vss  nmos_slvt l=20n nfin=128 $ about 150 ohm closed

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
* Three unit stacks like the pump's own, so that mismatch averages as it
* does in the UP source.
Ndacs1a  dac_mid1 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12  $ one pump unit stack
Ndacs1b  dac_x    pcp      dac_mid1 vdd  pmos_lvt  l=20n nfin=12
Ndacs2a  dac_mid2 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12
Ndacs2b  dac_x    pcp      dac_mid2 vdd  pmos_lvt  l=20n nfin=12
Ndacs3a  dac_mid3 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12
Ndacs3b  dac_x    pcp      dac_mid3 vdd  pmos_lvt  l=20n nfin=12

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
Nref1a   ref_mid1 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12  $ copy of the DAC source units
Nref1b   ref_src  pcp      ref_mid1 vdd  pmos_lvt  l=20n nfin=12
Nref2a   ref_mid2 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12
Nref2b   ref_src  pcp      ref_mid2 vdd  pmos_lvt  l=20n nfin=12
Nref3a   ref_mid3 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12
Nref3b   ref_src  pcp      ref_mid3 vdd  pmos_lvt  l=20n nfin=12
Nrefcas  ncp      vcas     ref_src  vdd  pmos_slvt l=20n nfin=16  $ same drain voltage as the UP stacks
Nncp1a   ncp      ncp      ncp_mid1 vss  nmos_lvt  l=20n nfin=8   $ one DN unit stack each
Nncp1b   ncp_mid1 ncp      vss      vss  nmos_lvt  l=20n nfin=8
Nncp2a   ncp      ncp      ncp_mid2 vss  nmos_lvt  l=20n nfin=8
Nncp2b   ncp_mid2 ncp      vss      vss  nmos_lvt  l=20n nfin=8
Nncp3a   ncp      ncp      ncp_mid3 vss  nmos_lvt  l=20n nfin=8
Nncp3b   ncp_mid3 ncp      vss      vss  nmos_lvt  l=20n nfin=8
Cncp     ncp      vss      {200f*cscale}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_vqtr      vqtr      vss {cwire}
Cw_fix_x     fix_x     vss {cwire}
Cw_fix_load  fix_load  vss {cwire}
Cw_fix_gate  fix_gate  vss {cwire}
Cw_fix_tail  fix_tail  vss {cwire}
Cw_fix_dio   fix_dio   vss {cwire}
Cw_fix_mid1  fix_mid1  vss {cwire}
Cw_fix_mid2  fix_mid2  vss {cwire}
Cw_dac_x     dac_x     vss {cwire}
Cw_dac_load  dac_load  vss {cwire}
Cw_dac_tail  dac_tail  vss {cwire}
Cw_dac_mid1  dac_mid1  vss {cwire}
Cw_dac_mid2  dac_mid2  vss {cwire}
Cw_dac_mid3  dac_mid3  vss {cwire}
Cw_bit0      bit0      vss {cwire}
Cw_bit1      bit1      vss {cwire}
Cw_bit2      bit2      vss {cwire}
Cw_bit3      bit3      vss {cwire}
Cw_ref_mid1  ref_mid1  vss {cwire}
Cw_ref_mid2  ref_mid2  vss {cwire}
Cw_ref_mid3  ref_mid3  vss {cwire}
Cw_ref_src   ref_src   vss {cwire}
Cw_vcas      vcas      vss {cwire}
Cw_ncp_mid1  ncp_mid1  vss {cwire}
Cw_ncp_mid2  ncp_mid2  vss {cwire}
Cw_ncp_mid3  ncp_mid3  vss {cwire}

.ends bias
