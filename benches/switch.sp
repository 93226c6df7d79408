Junrail clock switch handover and recovery testbench
* ------------------------------------------------------------------
* switch.sp  clock_switch handover, reset and stopped-PLL cases
* ------------------------------------------------------------------

* ---------------------------------------------------------------- case settings

* Defaults are the 4.5 GHz handover at phase 0. The control block changes
* them between runs with alterparam.
.param pll_period    = 222.222p
.param pll_start     = 150p
.param phase         = 0
.param pll_low       = 0
.param pll_high      = 1
.param pll_count     = 100000
.param retune        = 0
.param retune_period = 250p
.param retune_up     = 0
.param retune_count  = 1
.param retune_down   = 0
.param sel_start     = 1
.param sel_mid       = 0
.param sel_end       = 0
.param sel_drop      = 2.6n
.param sel_rise      = 100n
.param rst_start     = 1
.param rst_release   = 2.5n
.param ref_period    = 4n
.param ref_fall      = 0.4n
.param start_on_ref  = 1

* ---------------------------------------------------------------- sources

vdd        vdd        0   {vdd}

* ref is high from 0 until its first fall at ref_fall.
vref_src   ref_src    0   pulse(0 {vdd} {ref_fall} 15p 15p {ref_period/2-15p} {ref_period})
Nref_n     ref        ref_src   0     0     nmos_lvt    l=20n nfin=2
Nref_p     ref        ref_src   vdd   vdd   pmos_slvt   l=20n nfin=2     $ slvt matches the nmos edge

* The driver inverts pll_src, so a source resting at 0 V holds pll at vdd.
* When the PLL side starts selected, pll starts toggling 0.55 ns or later,
* after the switch has settled from .ic, because the first pulse out of the
* preset state is short at ss.
vpll_src   pll_first  0   pulse({pll_low*vdd} {pll_high*vdd} {pll_start+phase*pll_period/8} 10p 10p
+                               {pll_period/2-10p} {pll_period} {pll_count})

* Retuning adds two trains in series, each resting at 0 V until its start.
* The trains do not overlap, so the clock changes frequency without a runt
* pulse. A behavioural source with a continuous phase stopped with a
* timestep too small at ss.
vretune_src  pll_second  pll_first   pulse(0 {retune*vdd} {retune_up} 10p 10p
+                                      {retune_period/2-10p} {retune_period} {retune_count})
vresume_src  pll_src     pll_second  pulse(0 {retune*vdd} {retune_down} 10p 10p
+                                      {pll_period/2-10p} {pll_period} 100000)
Npll_n     pll        pll_src   0     0     nmos_lvt    l=20n nfin=6
Npll_p     pll        pll_src   vdd   vdd   pmos_slvt   l=20n nfin=6

vsel_src   sel_drive  0   pwl(0 {sel_start*vdd} {sel_drop} {sel_start*vdd} {sel_drop+20p} {sel_mid*vdd}
+                             {sel_rise} {sel_mid*vdd} {sel_rise+20p} {sel_end*vdd})
rsel       sel_drive  sel     1k
vrst_src   rst_drive  0   pwl(0 {rst_start*vdd} {rst_release} {rst_start*vdd} {rst_release+20p} {vdd})
rrst       rst_drive  rst_n   1k

* ---------------------------------------------------------------- switch and load

Xsw ref pll sel rst_n out vdd 0 clock_switch
Cload      out        0   {20f*cscale}
Cw_ref     ref        0   {cwire}
Cw_pll     pll        0   {cwire}
Cw_sel     sel        0   {cwire}
Cw_rst_n   rst_n      0   {cwire}

* At ff and -40 C the power-up case with pll held high finds no operating
* point from these starting values without a path to ground on every node.
* 10 Gohm adds at most 74 pA a node.
.options rshunt=1e10

* ---------------------------------------------------------------- starting states

* start_on_ref = 0 is the power-up state: PLL side enabled and reference
* side disabled, which is also the deadlock state of a ring that stops
* while selected. start_on_ref = 1 is the reference side enabled with sel
* high and the release already in its second flop's master, so the next
* reference fall hands over to the PLL. The retune case reaches the same
* state just before its handover back to the PLL, and the post script
* compares the two node by node.
.ic v(xsw.pll1_master)={start_on_ref*vdd}  v(xsw.pll1_slave)={(1-start_on_ref)*vdd}
.ic v(xsw.pll2_master)={start_on_ref*vdd}  v(xsw.pll2_slave)={(1-start_on_ref)*vdd}
.ic v(xsw.ref1_master)={vdd}  v(xsw.ref1_slave)=0  v(xsw.ref2_master)={vdd}  v(xsw.ref2_slave)={start_on_ref*vdd}

* ---------------------------------------------------------------- runs

* Every run keeps a 2 ps maximum step. At 5 and 10 ps ngspice stopped with
* a timestep too small where a synchroniser flipped, at ff and at some
* phases at tt. Gear integration, a tighter reltol or trtol, KLU and a
* larger gmin stopped at the same time point.

.control
set wr_singlescale
set wr_vecnames

* Each run saves only the vectors that the post script reads, which takes
* about 8 % off its CPU. A reset drops the list, so it follows every reset.
set clocks = ( v(out) v(pll) v(ref) v(sel) v(rst_n) )
set state = ( v(xsw.ref1_master) v(xsw.ref1_slave) v(xsw.ref2_master) v(xsw.ref2_slave)
+             v(xsw.pll1_master) v(xsw.pll1_slave) v(xsw.pll2_master) v(xsw.pll2_slave)
+             v(xsw.ref_request_b) v(xsw.pll_request_b) v(xsw.ref_enable_b) v(xsw.pll_enable_b)
+             v(xsw.timeout_b) v(xsw.clear_b) )

* handover, reference to PLL at the first reference fall (0.4 ns) and back
* at 2.6 ns while the reference is high, at 4.5 GHz on every eighth of a
* period
foreach k 0 1 2 3 4 5 6 7
  alterparam phase = $k
  reset
  save $clocks $state
  tran 1p 3.3n 0 2p
  let fast_period = 0*time + 222.222p
  wrdata handover_4g5_phase{$k}.txt $clocks fast_period $state
end

* The 4.0 and 3.0 GHz phase sweeps are cut to one case each. With four
* phases each, the previous deck (commit 5763622) gave narrowest pulses of
* 48.75 to 48.79 % and 49.10 to 49.12 % at tt, 48.57 to 48.58 % and 49.49 to
* 49.50 % at ss, and 48.75 to 48.82 % and 49.05 to 49.08 % at ff, so no
* phase moved a figure by more than 0.07 %, and every one stayed above the
* 4.5 GHz cases (47.68 to 48.64 %).

* 4.0 GHz handover to the PLL, which then stays selected for the steady
* pulses
alterparam pll_period = 250p
alterparam sel_mid = 1
alterparam sel_end = 1
reset
save $clocks $state
tran 1p 2.3n 0 2p
let fast_period = 0*time + 250p
wrdata steady_4g.txt $clocks fast_period

* 3.0 GHz handover in both directions
alterparam pll_period = 333.333p
alterparam phase = 1
alterparam sel_mid = 0
alterparam sel_end = 0
reset
save $clocks $state
tran 1p 3.45n 0 2p
let fast_period = 0*time + 333.333p
wrdata handover_3g_phase1.txt $clocks fast_period

* From power-up on the PLL clock at 3.0 GHz: reference asked for at 0.7 ns
* and enabled at 6 ns, PLL retuned to 4.5 GHz at 3.6 ns and back at
* 7.65 ns while deselected, and PLL asked for again at 9.7 ns
alterparam start_on_ref = 0
alterparam pll_start = 550p
alterparam phase = 0
alterparam ref_fall = 2n
alterparam sel_drop = 0.7n
alterparam sel_rise = 9.7n
alterparam sel_end = 1
alterparam pll_count = 9
alterparam retune = 1
alterparam retune_period = 222.222p
alterparam retune_up = 3.6n
alterparam retune_count = 18
alterparam retune_down = 7.65n
reset
save $clocks $state
tran 1p 15.5n 0 2p
let fast_period = 0*time + 222.222p
wrdata retune_3g_4g5_3g.txt $clocks fast_period $state

* reset at power-up, pll held, reference asked for
alterparam pll_period = 250p
alterparam pll_count = 100000
alterparam retune = 0
alterparam retune_period = 250p
alterparam ref_fall = 0.3n
alterparam sel_start = 0
alterparam sel_end = 0
alterparam rst_start = 0
alterparam pll_low = 0
alterparam pll_high = 0
reset
save $clocks $state
tran 1p 8.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_pll_high.txt $clocks fast_period

alterparam pll_low = 1
alterparam pll_high = 1
reset
save $clocks $state
tran 1p 8.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_pll_low.txt $clocks fast_period

* reset held while the PLL is asked for
alterparam sel_start = 1
alterparam sel_mid = 1
alterparam sel_end = 1
alterparam rst_release = 100n
reset
save $clocks $state
tran 1p 8.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_sel_high_pll_low.txt $clocks fast_period

alterparam pll_low = 0
alterparam pll_high = 0
reset
save $clocks $state
tran 1p 8.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_sel_high_pll_high.txt $clocks fast_period

* pll at 4.5 GHz stops high after three pulses while the reference is
* high, and the reference is asked for at 1.6 ns, before the reference rise
* at 3.3 ns from which the timeout counts. A PLL clock that starts from rest
* while selected gives a first low pulse up to 0.15 % of a period shorter
* than the steady ones, and only this case keeps it.
alterparam pll_period = 222.222p
alterparam ref_fall = 1.3n
alterparam rst_start = 1
alterparam sel_mid = 0
alterparam sel_end = 0
alterparam sel_drop = 1.6n
alterparam sel_rise = 100n
alterparam pll_count = 3
alterparam pll_low = 0
alterparam pll_high = 1
reset
save $clocks $state
tran 1p 41.6n 0 2p
let fast_period = 0*time + 222.222p
let ref_period = 0*time + 4n
wrdata stopped_pll_high.txt $clocks fast_period v(xsw.pll_enable_b) ref_period

* The same case at both ends of the temperature range, because the timer
* once needed more than ten cycles at ss and -40 C. An option set before
* the reset would be dropped by it.
reset
option temp=-40
save $clocks $state
tran 1p 41.6n 0 2p
let fast_period = 0*time + 222.222p
let ref_period = 0*time + 4n
wrdata stopped_pll_high_cold.txt $clocks fast_period v(xsw.pll_enable_b) ref_period

reset
option temp=125
save $clocks $state
tran 1p 41.6n 0 2p
let fast_period = 0*time + 222.222p
let ref_period = 0*time + 4n
wrdata stopped_pll_high_hot.txt $clocks fast_period v(xsw.pll_enable_b) ref_period

* ngspice CPU of all runs, read by the post script. rusage reports elapsed
* time in this build, so the process's own counters are read instead.
shell cat /proc/$$/stat
.endc

.end
