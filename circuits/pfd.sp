* ------------------------------------------------------------------
* pfd.sp  tri-state phase-frequency detector
* ------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ------------------------------------------------------------------
* UP half, clocked by ref
* ------------------------------------------------------------------

* arm stage
* armed is cleared by reset and then held low by the hold stack while
* the clock is high. The sram hold stack is the weakest available, so
* armed sags little while it races the fire stack on a slow clock edge.
Nparm_top_up     arm_tail_up   reset        vdd           vdd  pmos_slvt  l=20n  nfin=1  $ off during reset, speed not needed
Nparm_clk_up     armed_up      ref          arm_tail_up   vdd  pmos_lvt   l=20n  nfin=1  $ lvt leaks less than the clear device, so armed stays low after reset
Nnclear_up_0     armed_up      reset        vss           vss  nmos_slvt  l=20n  nfin=1  $ clears armed off the critical path, 2 units
Nnclear_up_1     armed_up      reset        vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnhold_up        armed_up      fired_up     hold_tail_up  vss  nmos_sram  l=20n  nfin=1  $ weak, must lose to the fire stack on a clock edge
Nnhold_clk_up    hold_tail_up  ref          vss           vss  nmos_sram  l=20n  nfin=1  $ weak, as above

* fire stage
* reset_n cuts the fire stack and pulls fired high itself, so the
* output falls two gate delays after the reset sense trips. The DN
* half has 4-fin stacks because the pump's DN inputs load dn more
* and dn would otherwise rise about 2 ps after up.
Npfire_up        fired_up      armed_up     vdd           vdd  pmos_lvt   l=20n  nfin=1  $ holder only, one fin couples little into armed
Npfire_rst_up_0  fired_up      reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ clear path, 2 units
Npfire_rst_up_1  fired_up      reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ unit
Nnfire_rst_up_0  fired_up      reset_n      rst_tail_up   vss  nmos_slvt  l=20n  nfin=1  $ clock-to-up path, 3 units
Nnfire_rst_up_1  fired_up      reset_n      rst_tail_up   vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_rst_up_2  fired_up      reset_n      rst_tail_up   vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_up_0      rst_tail_up   armed_up     fire_tail_up  vss  nmos_slvt  l=20n  nfin=1  $ as above
Nnfire_up_1      rst_tail_up   armed_up     fire_tail_up  vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_up_2      rst_tail_up   armed_up     fire_tail_up  vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_clk_up_0  fire_tail_up  ref          vss           vss  nmos_lvt   l=20n  nfin=1  $ lvt leaks less than the fire PMOS, so fired holds high without the clock
Nnfire_clk_up_1  fire_tail_up  ref          vss           vss  nmos_lvt   l=20n  nfin=1  $ unit
Nnfire_clk_up_2  fire_tail_up  ref          vss           vss  nmos_lvt   l=20n  nfin=1  $ unit

* outputs
Npout_up_0       up            fired_up     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ 4 units for the pump gate plus wire
Npout_up_1       up            fired_up     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ unit
Npout_up_2       up            fired_up     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ unit
Npout_up_3       up            fired_up     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ unit
Nnout_up_0       up            fired_up     vss           vss  nmos_slvt  l=20n  nfin=1  $ as above
Nnout_up_1       up            fired_up     vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnout_up_2       up            fired_up     vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnout_up_3       up            fired_up     vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnpass_up        upb           vdd          fired_up      vss  nmos_lvt   l=20n  nfin=1  $ lvt gate delays upb to within 1.5 ps of up
Nppass_up        upb           vss          fired_up      vdd  pmos_lvt   l=20n  nfin=1  $ as above

Cw_armed_up      armed_up      vss  {cwire}
Cw_fired_up      fired_up      vss  {cwire}
Cw_arm_tail_up   arm_tail_up   vss  {cwire}
Cw_rst_tail_up   rst_tail_up   vss  {cwire}
Cw_fire_tail_up  fire_tail_up  vss  {cwire}
Cw_hold_tail_up  hold_tail_up  vss  {cwire}

* ------------------------------------------------------------------
* DN half, clocked by fb
* ------------------------------------------------------------------

* arm stage
Nparm_top_dn     arm_tail_dn   reset        vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Nparm_clk_dn     armed_dn      fb           arm_tail_dn   vdd  pmos_lvt   l=20n  nfin=1  $ same as UP half
Nnclear_dn_0     armed_dn      reset        vss           vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nnclear_dn_1     armed_dn      reset        vss           vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nnhold_dn        armed_dn      fired_dn     hold_tail_dn  vss  nmos_sram  l=20n  nfin=1  $ same as UP half
Nnhold_clk_dn    hold_tail_dn  fb           vss           vss  nmos_sram  l=20n  nfin=1  $ same as UP half

* fire stage
Npfire_dn        fired_dn      armed_dn     vdd           vdd  pmos_lvt   l=20n  nfin=1  $ same as UP half
Npfire_rst_dn_0  fired_dn      reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Npfire_rst_dn_1  fired_dn      reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Nnfire_rst_dn_0  fired_dn      reset_n      rst_tail_dn   vss  nmos_slvt  l=20n  nfin=1  $ 4 units, matches dn to up
Nnfire_rst_dn_1  fired_dn      reset_n      rst_tail_dn   vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_rst_dn_2  fired_dn      reset_n      rst_tail_dn   vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_rst_dn_3  fired_dn      reset_n      rst_tail_dn   vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_dn_0      rst_tail_dn   armed_dn     fire_tail_dn  vss  nmos_slvt  l=20n  nfin=1  $ as above
Nnfire_dn_1      rst_tail_dn   armed_dn     fire_tail_dn  vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_dn_2      rst_tail_dn   armed_dn     fire_tail_dn  vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_dn_3      rst_tail_dn   armed_dn     fire_tail_dn  vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnfire_clk_dn_0  fire_tail_dn  fb           vss           vss  nmos_lvt   l=20n  nfin=1  $ same as UP half
Nnfire_clk_dn_1  fire_tail_dn  fb           vss           vss  nmos_lvt   l=20n  nfin=1  $ same as UP half
Nnfire_clk_dn_2  fire_tail_dn  fb           vss           vss  nmos_lvt   l=20n  nfin=1  $ same as UP half

* outputs
Npout_dn_0       dn            fired_dn     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Npout_dn_1       dn            fired_dn     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Npout_dn_2       dn            fired_dn     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Npout_dn_3       dn            fired_dn     vdd           vdd  pmos_slvt  l=20n  nfin=1  $ same as UP half
Nnout_dn_0       dn            fired_dn     vss           vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nnout_dn_1       dn            fired_dn     vss           vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nnout_dn_2       dn            fired_dn     vss           vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nnout_dn_3       dn            fired_dn     vss           vss  nmos_slvt  l=20n  nfin=1  $ same as UP half
Nnpass_dn        dnb           vdd          fired_dn      vss  nmos_slvt  l=20n  nfin=1  $ gate delay matches the dn inverter within 1.5 ps
Nppass_dn        dnb           vss          fired_dn      vdd  pmos_slvt  l=20n  nfin=1  $ as above

Cw_armed_dn      armed_dn      vss  {cwire}
Cw_fired_dn      fired_dn      vss  {cwire}
Cw_arm_tail_dn   arm_tail_dn   vss  {cwire}
Cw_rst_tail_dn   rst_tail_dn   vss  {cwire}
Cw_fire_tail_dn  fire_tail_dn  vss  {cwire}
Cw_hold_tail_dn  hold_tail_dn  vss  {cwire}

* ------------------------------------------------------------------
* Reset delay
* ------------------------------------------------------------------

* The ramp is charged by a mirrored reference current I = Vgs/Rref, with
* Vgs that of the lvt units at about 3 uA a fin. Rref sets the on-time
* at ss and ff against the logic delay. Every matching device is a unit
* instance, so per-unit offsets average. The mirror input is 48 units
* because its offset moves every leg at once.

* reference
Rref             bias_x        vss  {3.45e3*rscale}  $ on-time trim
Rstart           vdd           bias_y  {2e6*rscale}  $ leaves the zero-current state, 0.1 uA
Rdeg_diode       diode_top     vdd  {550*rscale}  $ 50 mV at tt
Rdeg_feed        feed_top      vdd  {550*rscale}  $ as Rdeg_diode, so the feed keeps its ratio
Nvgs0            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ sets Vgs, 24 units at about 3 uA each
Nvgs1            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs2            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs3            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs4            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs5            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs6            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs7            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs8            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs9            bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs10           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs11           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs12           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs13           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs14           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs15           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs16           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs17           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs18           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs19           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs20           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs21           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs22           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nvgs23           bias_y        bias_x       vss           vss  nmos_lvt   l=20n  nfin=1  $ unit, as above
Nfollow          bias_g        bias_y       bias_x        vss  nmos_slvt  l=20n  nfin=96  $ wide, low Vgs for headroom, its offset does not set the current
Npdiode0         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ mirror input, 48 units, its offset moves every leg
Npdiode1         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode2         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode3         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode4         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode5         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode6         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode7         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode8         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode9         bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode10        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode11        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode12        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode13        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode14        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode15        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode16        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode17        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode18        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode19        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode20        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode21        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode22        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode23        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode24        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode25        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode26        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode27        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode28        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode29        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode30        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode31        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode32        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode33        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode34        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode35        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode36        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode37        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode38        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode39        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode40        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode41        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode42        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode43        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode44        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode45        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode46        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npdiode47        bias_g        bias_g       diode_top     vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed0          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ feeds Nvgs with the Rref current, 48 units as the input
Npfeed1          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed2          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed3          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed4          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed5          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed6          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed7          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed8          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed9          bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed10         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed11         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed12         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed13         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed14         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed15         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed16         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed17         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed18         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed19         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed20         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed21         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed22         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed23         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed24         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed25         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed26         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed27         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed28         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed29         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed30         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed31         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed32         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed33         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed34         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed35         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed36         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed37         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed38         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed39         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed40         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed41         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed42         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed43         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed44         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed45         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed46         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above
Npfeed47         bias_y        bias_g       feed_top      vdd  pmos_slvt  l=20n  nfin=1  $ unit, as above

* ramp current
* The legs and the mirror input are degenerated by about 50 mV across
* resistors in the ratio of their currents. The ideal resistors carry no
* offset, so every leg's offset and the input's move the ramp current
* about half as much as from bare units. The rvt legs restore the rise
* of current with temperature that the degeneration takes away.
Rdeg_leg         leg_top       vdd  {5.3e3*rscale}  $ 50 mV at tt, ratio to Rdeg_diode as the currents
Nplvt_leg0       source        bias_g       leg_top       vdd  pmos_lvt   l=20n  nfin=1  $ lvt, trims the hot and cold corners
Nplvt_leg1       source        bias_g       leg_top       vdd  pmos_lvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg0       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ rvt, 36 units, each offset averages over the group
Nprvt_leg1       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg2       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg3       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg4       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg5       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg6       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg7       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg8       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg9       source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg10      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg11      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg12      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg13      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg14      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg15      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg16      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg17      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg18      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg19      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg20      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg21      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg22      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg23      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg24      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg25      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg26      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg27      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg28      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg29      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg30      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg31      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg32      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg33      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg34      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above
Nprvt_leg35      source        bias_g       leg_top       vdd  pmos_rvt   l=20n  nfin=1  $ unit, as above

* ramp, charged when both halves have fired
Npnor_up_0       nor_tail      fired_up     source        vdd  pmos_slvt  l=20n  nfin=1  $ drops little of the ramp current
Npnor_up_1       nor_tail      fired_up     source        vdd  pmos_slvt  l=20n  nfin=1  $ unit
Npnor_dn_0       ramp          fired_dn     nor_tail      vdd  pmos_slvt  l=20n  nfin=1  $ as above
Npnor_dn_1       ramp          fired_dn     nor_tail      vdd  pmos_slvt  l=20n  nfin=1  $ unit
* The MOS capacitor tracks the gate oxide, so it is smaller at ss.
Npcap            vdd           ramp         vdd           vdd  pmos_slvt  l=20n  nfin=4  $ inverted over the whole ramp

* keeper
* Once the sense trips, the keeper pulls the ramp to VDD whatever either
* half does, and lets go only when both halves have cleared, so the
* ramp pull-down never fights it.
Npkeep           keep_tail     reset_n      vdd           vdd  pmos_rvt   l=20n  nfin=1  $ weak, only holds the ramp
Npkeep_up        ramp          fired_up     keep_tail     vdd  pmos_rvt   l=20n  nfin=1  $ as above
Npkeep_dn        ramp          fired_dn     keep_tail     vdd  pmos_rvt   l=20n  nfin=1  $ as above

* sense and driver
Npsense0         reset_n       ramp         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ weak rvt, so the threshold sits near 0.3 V
Npsense1         reset_n       ramp         vdd           vdd  pmos_rvt   l=20n  nfin=1  $ unit
Nnsense0         reset_n       ramp         vss           vss  nmos_slvt  l=20n  nfin=1  $ 4 units against 2
Nnsense1         reset_n       ramp         vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnsense2         reset_n       ramp         vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnsense3         reset_n       ramp         vss           vss  nmos_slvt  l=20n  nfin=1  $ unit
Npdrive_0        reset         reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ drives both clear pairs and arm tops
Npdrive_1        reset         reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ unit
Npdrive_2        reset         reset_n      vdd           vdd  pmos_slvt  l=20n  nfin=1  $ unit
Nndrive_0        reset         reset_n      vss           vss  nmos_slvt  l=20n  nfin=1  $ as above
Nndrive_1        reset         reset_n      vss           vss  nmos_slvt  l=20n  nfin=1  $ unit

* ramp clear, once both halves have cleared
Npcleared_up     cleared_up    up           vdd           vdd  pmos_lvt   l=20n  nfin=1  $ small load on up
Nncleared_up     cleared_up    up           vss           vss  nmos_lvt   l=20n  nfin=1  $ as above
Npcleared_dn     cleared_dn    dn           vdd           vdd  pmos_lvt   l=20n  nfin=1  $ same as UP half
Nncleared_dn     cleared_dn    dn           vss           vss  nmos_lvt   l=20n  nfin=1  $ same as UP half
Nnnor_up_0       ramp          fired_up     clear_tail    vss  nmos_slvt  l=20n  nfin=1  $ series four, off as soon as a half fires
Nnnor_up_1       ramp          fired_up     clear_tail    vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnnor_dn_0       clear_tail    fired_dn     restore_tail  vss  nmos_slvt  l=20n  nfin=1  $ as above
Nnnor_dn_1       clear_tail    fired_dn     restore_tail  vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnrestore_up_0   restore_tail  cleared_up   restore_mid   vss  nmos_slvt  l=20n  nfin=1  $ on only when both outputs are low
Nnrestore_up_1   restore_tail  cleared_up   restore_mid   vss  nmos_slvt  l=20n  nfin=1  $ unit
Nnrestore_dn_0   restore_mid   cleared_dn   vss           vss  nmos_slvt  l=20n  nfin=1  $ as above
Nnrestore_dn_1   restore_mid   cleared_dn   vss           vss  nmos_slvt  l=20n  nfin=1  $ unit

Cw_bias_x        bias_x        vss  {cwire}
Cw_bias_y        bias_y        vss  {cwire}
Cw_bias_g        bias_g        vss  {cwire}
Cw_diode_top     diode_top     vss  {cwire}
Cw_feed_top      feed_top      vss  {cwire}
Cw_leg_top       leg_top       vss  {cwire}
Cw_source        source        vss  {cwire}
Cw_nor_tail      nor_tail      vss  {cwire}
Cw_ramp          ramp          vss  {cwire}
Cw_keep_tail     keep_tail     vss  {cwire}
Cw_reset         reset         vss  {cwire}
Cw_reset_n       reset_n       vss  {cwire}
Cw_clear_tail    clear_tail    vss  {cwire}
Cw_cleared_up    cleared_up    vss  {cwire}
Cw_cleared_dn    cleared_dn    vss  {cwire}
Cw_restore_tail  restore_tail  vss  {cwire}
Cw_restore_mid   restore_mid   vss  {cwire}

.ends pfd
