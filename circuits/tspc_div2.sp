* ------------------------------------------------------------------
* tspc_div2.sp  true single-phase clock divide by 2
* ------------------------------------------------------------------

.subckt tspc_div2 in out outb vdd vss

* ----------------------- toggle flop (q fed back to d) -----------
Nmp1   x1   q    vdd  vdd  pmos_lvt  l=20n nfin=2              $ stacked pull-up, twice n
Nmp2   a    in   x1   vdd  pmos_lvt  l=20n nfin=2              $ stacked pull-up, twice n
Nmn1   a    q    vss  vss  nmos_lvt  l=20n nfin=1              $ single pull-down

Nmp3   b    in   vdd  vdd  pmos_lvt  l=20n nfin=1              $ precharge only
Nmn2   b    a    y1   vss  nmos_lvt  l=20n nfin=2              $ fast evaluate keeps q dip small
Nmn3   y1   in   vss  vss  nmos_lvt  l=20n nfin=2              $ fast evaluate keeps q dip small

Nmp4   q    b    vdd  vdd  pmos_lvt  l=20n nfin=2              $ drives q, feedback and taper
Nmn4   q    in   y2   vss  nmos_lvt  l=20n nfin=1              $ weak stack limits q dip
Nmn5   y2   b    vss  vss  nmos_lvt  l=20n nfin=1              $ weak stack limits q dip

* ----------------------- output taper ----------------------------
Nmp6   outb q    vdd  vdd  pmos_lvt  l=20n nfin=2              $ light load on q
Nmn6   outb q    vss  vss  nmos_lvt  l=20n nfin=1              $ light load on q
Nmp7   out  outb vdd  vdd  pmos_lvt  l=20n nfin=4              $ drives 16 counter clock gates
Nmn7   out  outb vss  vss  nmos_lvt  l=20n nfin=3              $ drives 16 counter clock gates

* ----------------------- wire load -------------------------------
Cw_x1  x1   vss  {cwire}
Cw_a   a    vss  {cwire}
Cw_b   b    vss  {cwire}
Cw_y1  y1   vss  {cwire}
Cw_y2  y2   vss  {cwire}
Cw_q   q    vss  {cwire}

.ends tspc_div2
