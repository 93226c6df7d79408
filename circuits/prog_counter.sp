* ------------------------------------------------------------------
* prog_counter.sp  self-starting TSPC counter by 6, 7, 8 or 9
* ------------------------------------------------------------------

* The next-state gates sit in the first stage of each flop, which gives
* every flop-to-flop path one full input period. The state map has a
* single cycle for every div_sel, so the counter joins its count from
* any power-up state within two input periods and needs no reset.

.subckt prog_counter in div_sel0 div_sel1 fb vdd vss

* ----------------------- flop 0  nand(q3, q2, q1 | div_sel0) -----
Nm0p1  p0   q3       vdd  vdd  pmos_lvt  l=20n nfin=1          $ parallel pull-up
Nm0p2  p0   q2       vdd  vdd  pmos_lvt  l=20n nfin=1          $ parallel pull-up
Nm0p3  r0   q1       vdd  vdd  pmos_lvt  l=20n nfin=1          $ parallel pull-up
Nm0p4  p0   div_sel0 r0   vdd  pmos_lvt  l=20n nfin=1          $ in series with q1 pull-up
Nm0p5  a0   in       p0   vdd  pmos_lvt  l=20n nfin=2          $ clocked pull-up in the stack
Nm0n1  a0   q3       s0a  vss  nmos_lvt  l=20n nfin=2          $ three-high stack, twice p
Nm0n2  s0a  q2       s0b  vss  nmos_lvt  l=20n nfin=2          $ three-high stack, twice p
Nm0n3  s0b  q1       vss  vss  nmos_lvt  l=20n nfin=2          $ three-high stack, twice p
Nm0n4  s0b  div_sel0 vss  vss  nmos_lvt  l=20n nfin=2          $ bypasses q1, same as stack

Nm0p6  b0   in       vdd  vdd  pmos_lvt  l=20n nfin=1          $ precharge only
Nm0n5  b0   a0       t0   vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small
Nm0n6  t0   in       vss  vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small

Nm0p7  q0   b0       vdd  vdd  pmos_lvt  l=20n nfin=2          $ drives next gates and output
Nm0n7  q0   in       u0   vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip
Nm0n8  u0   b0       vss  vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip

* ----------------------- flop 1  nor(q0b, q3) --------------------
Nm1p1  r1   q0b      vdd  vdd  pmos_lvt  l=20n nfin=2          $ three-high stack with clock
Nm1p2  p1   q3       r1   vdd  pmos_lvt  l=20n nfin=2          $ three-high stack with clock
Nm1p3  a1   in       p1   vdd  pmos_lvt  l=20n nfin=2          $ clocked pull-up in the stack
Nm1n1  a1   q0b      vss  vss  nmos_lvt  l=20n nfin=1          $ parallel pull-down
Nm1n2  a1   q3       vss  vss  nmos_lvt  l=20n nfin=1          $ parallel pull-down

Nm1p4  b1   in       vdd  vdd  pmos_lvt  l=20n nfin=1          $ precharge only
Nm1n3  b1   a1       t1   vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small
Nm1n4  t1   in       vss  vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small

Nm1p5  q1   b1       vdd  vdd  pmos_lvt  l=20n nfin=2          $ drives next gates and output
Nm1n5  q1   in       u1   vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip
Nm1n6  u1   b1       vss  vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip

* ----------------------- flop 2  nand(q1, q2 | div_sel1) ---------
Nm2p1  p2   q1       vdd  vdd  pmos_lvt  l=20n nfin=1          $ parallel pull-up
Nm2p2  r2   q2       vdd  vdd  pmos_lvt  l=20n nfin=1          $ parallel pull-up
Nm2p3  p2   div_sel1 r2   vdd  pmos_lvt  l=20n nfin=1          $ in series with q2 pull-up
Nm2p4  a2   in       p2   vdd  pmos_lvt  l=20n nfin=2          $ clocked pull-up in the stack
Nm2n1  a2   q1       s2a  vss  nmos_lvt  l=20n nfin=2          $ two-high stack, twice p
Nm2n2  s2a  q2       vss  vss  nmos_lvt  l=20n nfin=2          $ two-high stack, twice p
Nm2n3  s2a  div_sel1 vss  vss  nmos_lvt  l=20n nfin=2          $ bypasses q2, same as stack

Nm2p5  b2   in       vdd  vdd  pmos_lvt  l=20n nfin=1          $ precharge only
Nm2n4  b2   a2       t2   vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small
Nm2n5  t2   in       vss  vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small

Nm2p6  q2   b2       vdd  vdd  pmos_lvt  l=20n nfin=2          $ drives next gates and output
Nm2n6  q2   in       u2   vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip
Nm2n7  u2   b2       vss  vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip

* ----------------------- flop 3  nor(q2, q3) ---------------------
Nm3p1  r3   q2       vdd  vdd  pmos_lvt  l=20n nfin=2          $ three-high stack with clock
Nm3p2  p3   q3       r3   vdd  pmos_lvt  l=20n nfin=2          $ three-high stack with clock
Nm3p3  a3   in       p3   vdd  pmos_lvt  l=20n nfin=2          $ clocked pull-up in the stack
Nm3n1  a3   q2       vss  vss  nmos_lvt  l=20n nfin=1          $ parallel pull-down
Nm3n2  a3   q3       vss  vss  nmos_lvt  l=20n nfin=1          $ parallel pull-down

Nm3p4  b3   in       vdd  vdd  pmos_lvt  l=20n nfin=1          $ precharge only
Nm3n3  b3   a3       t3   vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small
Nm3n4  t3   in       vss  vss  nmos_lvt  l=20n nfin=2          $ fast evaluate keeps q dip small

Nm3p5  q3   b3       vdd  vdd  pmos_lvt  l=20n nfin=2          $ drives next gates and output
Nm3n5  q3   in       u3   vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip
Nm3n6  u3   b3       vss  vss  nmos_lvt  l=20n nfin=1          $ weak stack limits q dip

* ----------------------- q0 inverse ------------------------------
Nmip   q0b  q0       vdd  vdd  pmos_lvt  l=20n nfin=1          $ one gate load only
Nmin   q0b  q0       vss  vss  nmos_lvt  l=20n nfin=1          $ one gate load only

* ----------------------- output nor(q0, q2) ----------------------
* q0 and q2 never switch in opposite directions on one edge, so this
* gate does not glitch.
Nmfp1  rf   q0       vdd  vdd  pmos_lvt  l=20n nfin=3          $ series pull-up into pfd load
Nmfp2  fb   q2       rf   vdd  pmos_lvt  l=20n nfin=3          $ series pull-up into pfd load
Nmfn1  fb   q0       vss  vss  nmos_lvt  l=20n nfin=1          $ parallel pull-down
Nmfn2  fb   q2       vss  vss  nmos_lvt  l=20n nfin=1          $ parallel pull-down

* ----------------------- wire load -------------------------------
Cw_p0  p0   vss  {cwire}
Cw_r0  r0   vss  {cwire}
Cw_a0  a0   vss  {cwire}
Cw_s0a s0a  vss  {cwire}
Cw_s0b s0b  vss  {cwire}
Cw_b0  b0   vss  {cwire}
Cw_t0  t0   vss  {cwire}
Cw_q0  q0   vss  {cwire}
Cw_u0  u0   vss  {cwire}
Cw_r1  r1   vss  {cwire}
Cw_p1  p1   vss  {cwire}
Cw_a1  a1   vss  {cwire}
Cw_b1  b1   vss  {cwire}
Cw_t1  t1   vss  {cwire}
Cw_q1  q1   vss  {cwire}
Cw_u1  u1   vss  {cwire}
Cw_p2  p2   vss  {cwire}
Cw_r2  r2   vss  {cwire}
Cw_a2  a2   vss  {cwire}
Cw_s2a s2a  vss  {cwire}
Cw_b2  b2   vss  {cwire}
Cw_t2  t2   vss  {cwire}
Cw_q2  q2   vss  {cwire}
Cw_u2  u2   vss  {cwire}
Cw_r3  r3   vss  {cwire}
Cw_p3  p3   vss  {cwire}
Cw_a3  a3   vss  {cwire}
Cw_b3  b3   vss  {cwire}
Cw_t3  t3   vss  {cwire}
Cw_q3  q3   vss  {cwire}
Cw_u3  u3   vss  {cwire}
Cw_q0b q0b  vss  {cwire}
Cw_rf  rf   vss  {cwire}

.ends prog_counter
