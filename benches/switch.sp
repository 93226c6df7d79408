Junrail clock switch handover and recovery testbench
* ------------------------------------------------------------------
* switch.sp  clock_switch handover, reset and stopped-PLL cases
* ------------------------------------------------------------------

* ---------------------------------------------------------------- case settings

* Defaults are the first handover case. The control block changes them
* between runs with alterparam.
.param pll_period   = 250p
.param retune       = 0
.param retune_period = 250p
.param retune_up    = 0
.param retune_count = 1
.param retune_down  = 0
.param phase        = 0
.param pll_low      = 0
.param pll_high     = 1
.param pll_count    = 100000
.param sel_start    = 1
.param sel_mid      = 0
.param sel_end      = 1
.param sel_drop     = 0.7n
.param sel_rise     = 9.7n
.param rst_start    = 1
.param rst_release  = 2.5n
.param ref_period   = 4n

* ---------------------------------------------------------------- sources

vdd        vdd        0   {vdd}

vref_src   ref_src    0   pulse(0 {vdd} 2n 15p 15p {ref_period/2-15p} {ref_period})
Nref_n     ref        ref_src   0     0     nmos_lvt    l=20n nfin=2
Nref_p     ref        ref_src   vdd   vdd   pmos_slvt   l=20n nfin=2     $ slvt matches the nmos edge

* The driver inverts pll_src, so a source resting at 0 V holds pll at vdd.
* pll starts toggling 0.55 ns or later, after the switch has settled from .ic,
* because the first pulse out of the preset state is short at ss.
vpll_src   pll_first  0   pulse({pll_low*vdd} {pll_high*vdd} {phase*pll_period/8+550p} 10p 10p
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

* At ff and -40 C the power-up case with pll held high finds no operating
* point from these starting values without a path to ground on every node.
* 10 Gohm adds at most 74 pA a node.
.options rshunt=1e10

* Every case starts on the PLL clock with the reference side disabled, which
* is also the deadlock state of a ring that stops while selected.
.ic v(xsw.pll1_master)=0     v(xsw.pll1_slave)={vdd}  v(xsw.pll2_master)=0     v(xsw.pll2_slave)={vdd}
.ic v(xsw.ref1_master)={vdd} v(xsw.ref1_slave)=0      v(xsw.ref2_master)={vdd} v(xsw.ref2_slave)=0

* ---------------------------------------------------------------- runs

* Every run keeps a 2 ps maximum step. At 5 and 10 ps ngspice stopped with
* a timestep too small where a synchroniser flipped, at ff and at some
* phases at tt. Gear integration, a tighter reltol or trtol, KLU and a
* larger gmin stopped at the same time point.

.control
set wr_singlescale
set wr_vecnames

* handover, PLL to reference at 0.7 ns and back at 9.7 ns, at 4.5 GHz on
* every eighth of a period and at 4.0 and 3.0 GHz on alternate eighths
alterparam pll_period = 222.222p
foreach k 0 1 2 3 4 5 6 7
  alterparam phase = $k
  reset
  tran 1p 15.7n 0 2p
  let fast_period = 0*time + 222.222p
  wrdata handover_4g5_phase{$k}.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period
end

alterparam pll_period = 250p
foreach k 0 2 4 6
  alterparam phase = $k
  reset
  tran 1p 15.7n 0 2p
  let fast_period = 0*time + 250p
  wrdata handover_4g_phase{$k}.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period
end

alterparam pll_period = 333.333p
foreach k 1 3 5 7
  alterparam phase = $k
  reset
  tran 1p 15.7n 0 2p
  let fast_period = 0*time + 333.333p
  wrdata handover_3g_phase{$k}.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period
end

* PLL retuned from 3.0 to 4.5 GHz at 3.6 ns and back at 7.65 ns while the
* reference is selected
alterparam phase = 0
alterparam pll_count = 9
alterparam retune = 1
alterparam retune_period = 222.222p
alterparam retune_up = 3.6n
alterparam retune_count = 18
alterparam retune_down = 7.65n
reset
tran 1p 15.7n 0 2p
let fast_period = 0*time + 222.222p
wrdata retune_3g_4g5_3g.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period

* reset at power-up, pll held, reference asked for
alterparam pll_period = 250p
alterparam pll_count = 100000
alterparam retune = 0
alterparam retune_period = 250p
alterparam sel_start = 0
alterparam sel_end = 0
alterparam rst_start = 0
alterparam pll_low = 0
alterparam pll_high = 0
reset
tran 1p 10.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_pll_high.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period

alterparam pll_low = 1
alterparam pll_high = 1
reset
tran 1p 10.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_pll_low.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period

* reset held while the PLL is asked for
alterparam sel_start = 1
alterparam sel_mid = 1
alterparam sel_end = 1
alterparam rst_release = 100n
reset
tran 1p 10.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_sel_high_pll_low.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period

alterparam pll_low = 0
alterparam pll_high = 0
reset
tran 1p 10.5n 0 2p
let fast_period = 0*time + 250p
wrdata reset_sel_high_pll_high.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period

* pll stops high after three pulses, reference asked for at 1.6 ns
alterparam rst_start = 1
alterparam sel_mid = 0
alterparam sel_end = 0
alterparam sel_drop = 1.6n
alterparam sel_rise = 100n
alterparam pll_count = 3
alterparam pll_low = 0
alterparam pll_high = 1
reset
tran 1p 46n 0 2p
let fast_period = 0*time + 250p
let ref_period = 0*time + 4n
wrdata stopped_pll_high.txt v(out) v(pll) v(ref) v(sel) v(rst_n) fast_period v(xsw.pll_enable_b) ref_period

.endc

.end
