* ------------------------------------------------------------------
* pfd.sp  tri-state phase-frequency detector
* ------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ------------------------------------------------------------------
* UP half, clocked by ref
* ------------------------------------------------------------------

* arm stage
* The reset ramp is cut off as soon as fired rises, so it only starts
* the clear. The hold stack then pulls armed fully low while the clock
* is high, to avoid a half-cleared armed node and its crowbar current.
Nparm_top_up     arm_tail_up   reset        vdd           vdd  pmos_slvt  l=20n  nfin=1  $ off during reset, speed not needed
Nparm_clk_up     armed_up      ref          arm_tail_up   vdd  pmos_lvt   l=20n  nfin=1  $ lvt leaks less than the clear device, so armed stays low after reset
Nnclear_up       armed_up      reset        vss           vss  nmos_slvt  l=20n  nfin=2  $ starts the clear on a runt reset
Nnhold_up        armed_up      fired_up     hold_tail_up  vss  nmos_rvt   l=20n  nfin=1  $ weak, must lose to the fire stack on a ref edge
Nnhold_clk_up    hold_tail_up  ref          vss           vss  nmos_rvt   l=20n  nfin=1  $ weak, as above

* fire stage
Npfire_up        fired_up      armed_up     vdd           vdd  pmos_slvt  l=20n  nfin=3  $ reset path, fast
Nnfire_up        fired_up      armed_up     fire_tail_up  vss  nmos_slvt  l=20n  nfin=3  $ clock-to-up path
Nnfire_clk_up    fire_tail_up  ref          vss           vss  nmos_lvt   l=20n  nfin=3  $ leaks less than the fire PMOS, so fired holds high without ref

* outputs
Npout_up         up            fired_up     vdd           vdd  pmos_slvt  l=20n  nfin=4  $ 4 fins of pump gate plus wire
Nnout_up         up            fired_up     vss           vss  nmos_slvt  l=20n  nfin=4  $ as above
Nnpass_up        upb           vdd          fired_up      vss  nmos_slvt  l=20n  nfin=1  $ gate delay matches the up inverter within 1.5 ps
Nppass_up        upb           vss          fired_up      vdd  pmos_slvt  l=20n  nfin=1  $ as above

Cw_armed_up      armed_up      vss  {cwire}
Cw_fired_up      fired_up      vss  {cwire}
Cw_arm_tail_up   arm_tail_up   vss  {cwire}
Cw_fire_tail_up  fire_tail_up  vss  {cwire}
Cw_hold_tail_up  hold_tail_up  vss  {cwire}

* ------------------------------------------------------------------
* DN half, clocked by fb
* ------------------------------------------------------------------

* arm stage
Nparm_top_dn     arm_tail_dn   reset        vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Nparm_clk_dn     armed_dn      fb           arm_tail_dn   vdd  pmos_lvt   l=20n  nfin=1  $ same as UP half
Nnclear_dn       armed_dn      reset        vss           vss  nmos_slvt  l=20n  nfin=2  $ same as UP half
Nnhold_dn        armed_dn      fired_dn     hold_tail_dn  vss  nmos_rvt   l=20n  nfin=1  $ same as UP half
Nnhold_clk_dn    hold_tail_dn  fb           vss           vss  nmos_rvt   l=20n  nfin=1  $ same as UP half

* fire stage
Npfire_dn        fired_dn      armed_dn     vdd           vdd  pmos_slvt  l=20n  nfin=3  $ same as UP half
Nnfire_dn        fired_dn      armed_dn     fire_tail_dn  vss  nmos_slvt  l=20n  nfin=3  $ same as UP half
Nnfire_clk_dn    fire_tail_dn  fb           vss           vss  nmos_lvt   l=20n  nfin=3  $ same as UP half

* outputs
Npout_dn         dn            fired_dn     vdd           vdd  pmos_slvt  l=20n  nfin=4  $ same as UP half
Nnout_dn         dn            fired_dn     vss           vss  nmos_slvt  l=20n  nfin=4  $ same as UP half
Nnpass_dn        dnb           vdd          fired_dn      vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nppass_dn        dnb           vss          fired_dn      vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half

Cw_armed_dn      armed_dn      vss  {cwire}
Cw_fired_dn      fired_dn      vss  {cwire}
Cw_arm_tail_dn   arm_tail_dn   vss  {cwire}
Cw_fire_tail_dn  fire_tail_dn  vss  {cwire}
Cw_hold_tail_dn  hold_tail_dn  vss  {cwire}

* ------------------------------------------------------------------
* Reset delay
* ------------------------------------------------------------------

* The reset ramp is charged by rvt PMOS stacks biased at about VDD/2.
* Near threshold their current is nearly the same at ss (125 C) and
* ff (-40 C), so the ramp is slowest where the logic is fastest and the
* on-time stays within 30 to 40 ps. Cold slow and hot fast silicon lose
* this compensation.

* bias divider
Npbias_upper     bias_upper    bias         vdd           vdd  pmos_rvt   l=20n  nfin=2  $ twice the lower pair, sets bias just above VDD/2
Npbias_diode     bias          bias         bias_upper    vdd  pmos_rvt   l=20n  nfin=2  $ as above
Npbias_lower     bias_lower    vss          bias          vdd  pmos_rvt   l=20n  nfin=1  $ diode to vss
Npbias_bottom    vss           vss          bias_lower    vdd  pmos_rvt   l=20n  nfin=1  $ diode to vss
Cbias            bias          vdd  {2e-15*cscale}

* ramp current, five unit stacks
Npsource_top0    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit, sets the on-time
Npsource_bot0    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_top1    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_bot1    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_top2    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_bot2    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_top3    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_bot3    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_top4    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit, fifth for the series clear pair
Npsource_bot4    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit

Npsource_top5    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_bot5    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_top6    source_tail   bias         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit
Npsource_bot6    source        bias         source_tail   vdd  pmos_rvt   l=20n  nfin=1  $ unit

* reset, set when both halves have fired and cleared only when both
* have cleared. Once past its keeper's threshold, reset goes on charging
* from the ramp whatever either half does. Without the keeper, the half
* that cleared first cut the ramp off, and a half whose clock had already
* fallen stayed fired part-way and held its output high for good.
Npnor_up         nor_tail      fired_up     source        vdd  pmos_slvt  l=20n  nfin=2  $ drops little of the ramp current
Npnor_dn         reset         fired_dn     nor_tail      vdd  pmos_slvt  l=20n  nfin=2  $ as above
Npkeep           reset         reset_n      source        vdd  pmos_rvt   l=20n  nfin=1  $ keeper, same ramp current, rvt for low leakage
Npkeep_inv       reset_n       reset        vdd           vdd  pmos_rvt   l=20n  nfin=1  $ keeper sense, threshold below the clear devices'
Nnkeep_inv       reset_n       reset        vss           vss  nmos_slvt  l=20n  nfin=2  $ as above

* The pull-down also reads each half through its output inverter and
* one more, so a fired node left part-way reads as fired, not cleared.
Npcleared_up     cleared_up    up           vdd           vdd  pmos_lvt   l=20n  nfin=1  $ small load on up
Nncleared_up     cleared_up    up           vss           vss  nmos_lvt   l=20n  nfin=1  $ as above
Npcleared_dn     cleared_dn    dn           vdd           vdd  pmos_lvt   l=20n  nfin=1  $ same as UP half
Nncleared_dn     cleared_dn    dn           vss           vss  nmos_lvt   l=20n  nfin=1  $ same as UP half
Nnnor_up         reset         fired_up     clear_tail    vss  nmos_slvt  l=20n  nfin=2  $ series four, off as soon as a half fires
Nnnor_dn         clear_tail    fired_dn     restore_tail  vss  nmos_slvt  l=20n  nfin=2  $ as above
Nnrestore_up     restore_tail  cleared_up   restore_mid   vss  nmos_slvt  l=20n  nfin=2  $ on only when both outputs are low
Nnrestore_dn     restore_mid   cleared_dn   vss           vss  nmos_slvt  l=20n  nfin=2  $ as above

Cw_bias          bias          vss  {cwire}
Cw_bias_upper    bias_upper    vss  {cwire}
Cw_bias_lower    bias_lower    vss  {cwire}
Cw_source_tail   source_tail   vss  {cwire}
Cw_source        source        vss  {cwire}
Cw_nor_tail      nor_tail      vss  {cwire}
Cw_reset         reset         vss  {cwire}
Cw_clear_tail    clear_tail    vss  {cwire}
Cw_reset_n       reset_n       vss  {cwire}
Cw_cleared_up    cleared_up    vss  {cwire}
Cw_cleared_dn    cleared_dn    vss  {cwire}
Cw_restore_tail  restore_tail  vss  {cwire}
Cw_restore_mid   restore_mid   vss  {cwire}

.ends pfd
