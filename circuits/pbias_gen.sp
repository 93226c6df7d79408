* ------------------------------------------------------------------
* pbias_gen.sp  leg bias and replica-loop pull-up bias
* ------------------------------------------------------------------
.subckt pbias_gen nbias nfix vmid en1 en2 en3 en4 en5 en6 en7 pbias nleg vdd vss

* ---------------------------------------------------------------- leg bias
* Fixed and tuned currents are summed once here and mirrored into every
* leg of the ring and the replica, so every band tunes by the same ratio.
* The ring must take nleg from here, never from a second copy, because an
* offset between copies unbalances the ring against its replica.
Nf1     sum    nfix   f1     vss  nmos_lvt   l=20n nfin=9  $ 4.5 units of the nfix diode
Nf2     f1     nfix   vss    vss  nmos_lvt   l=20n nfin=9
Nt1     sum    nbias  t1     vss  nmos_slvt  l=20n nfin=8  $ a fifth of the leg current at vmid
Nt2     t1     nbias  t2     vss  nmos_slvt  l=20n nfin=8
Rt      t2     vss    {10k*rscale}                        $ degeneration straightens the tuning law
Nq1     q1     sum    vdd    vdd  pmos_lvt   l=20n nfin=24 $ unity mirror, wide for headroom at ss
Nq2     sum    sum    q1     vdd  pmos_lvt   l=20n nfin=24
Nr1     r1     sum    vdd    vdd  pmos_lvt   l=20n nfin=24
Nr2     nleg   sum    r1     vdd  pmos_lvt   l=20n nfin=24
Nl1     nleg   nleg   l1     vss  nmos_lvt   l=20n nfin=28 $ sets the leg current per fin
Nl2     l1     nleg   vss    vss  nmos_lvt   l=20n nfin=28

* ---------------------------------------------------------------- replica half cell
Xrep    rep rep nleg pbias en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter

* ---------------------------------------------------------------- amplifier
Nta     tail   nfix   ta     vss  nmos_lvt   l=20n nfin=4  $ two units of the nfix diode
Ntb     ta     nfix   vss    vss  nmos_lvt   l=20n nfin=4
Nin1    ld     rep    tail   vss  nmos_slvt  l=20n nfin=4  $ low threshold for headroom at vmid
Nin2    pbias  vmid   tail   vss  nmos_slvt  l=20n nfin=4
Nla     la     ld     vdd    vdd  pmos_lvt   l=20n nfin=4  $ stacked load for gain
Nlb     ld     ld     la     vdd  pmos_lvt   l=20n nfin=4
Nlc     lc     ld     vdd    vdd  pmos_lvt   l=20n nfin=4
Nld     pbias  ld     lc     vdd  pmos_lvt   l=20n nfin=4
Cc      pbias  vdd    {1.5p*cscale}                      $ dominant pole, and pbias follows vdd

* ---------------------------------------------------------------- wire load
Cw_sum   sum   vss {cwire}
Cw_f1    f1    vss {cwire}
Cw_t1    t1    vss {cwire}
Cw_t2    t2    vss {cwire}
Cw_q1    q1    vss {cwire}
Cw_r1    r1    vss {cwire}
Cw_l1    l1    vss {cwire}
Cw_rep   rep   vss {cwire}
Cw_tail  tail  vss {cwire}
Cw_ta    ta    vss {cwire}
Cw_ld    ld    vss {cwire}
Cw_la    la    vss {cwire}
Cw_lc    lc    vss {cwire}
.ends pbias_gen
