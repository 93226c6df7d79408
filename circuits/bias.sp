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
* Its offset moves UP and the DN reference together, so three 12-fin
* units give the 36 fins of the UP source without the pump's split.
Ndacs1a  dac_mid1 pcp      vdd      vdd  pmos_lvt  l=20n nfin=12  $ three give the UP source's 36 fins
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
* Units as the pump's, 18 PMOS of 2 fins and 24 NMOS of 1 fin on shared
* mid nodes, because every one of these groups adds to the up-down mismatch.
Nref1a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref1b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref2a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref2b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref3a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref3b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref4a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref4b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref5a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref5b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref6a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref6b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref7a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref7b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref8a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref8b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref9a   ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref9b   ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref10a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref10b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref11a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref11b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref12a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref12b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref13a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref13b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref14a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref14b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref15a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref15b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref16a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref16b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref17a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref17b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref18a  ref_mid  pcp      vdd      vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nref18b  ref_src  pcp      ref_mid  vdd  pmos_lvt  l=20n nfin=2   $ 1 of 18, as the UP units
Nrefcas  ncp      vcas     ref_src  vdd  pmos_slvt l=20n nfin=16  $ same drain voltage as the UP stacks
Nncp1a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp1b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp2a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp2b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp3a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp3b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp4a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp4b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp5a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp5b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp6a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp6b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp7a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp7b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp8a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp8b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp9a   ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp9b   ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp10a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp10b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp11a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp11b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp12a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp12b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp13a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp13b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp14a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp14b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp15a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp15b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp16a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp16b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp17a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp17b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp18a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp18b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp19a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp19b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp20a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp20b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp21a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp21b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp22a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp22b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp23a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp23b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp24a  ncp      ncp      ncp_mid  vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
Nncp24b  ncp_mid  ncp      vss      vss  nmos_lvt  l=20n nfin=1   $ 1 of 24, as the DN units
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
Cw_ref_mid   ref_mid   vss {cwire}
Cw_ref_src   ref_src   vss {cwire}
Cw_vcas      vcas      vss {cwire}
Cw_ncp_mid   ncp_mid   vss {cwire}

.ends bias
