* ------------------------------------------------------------------
* clock_switch.sp  glitch-free reference and PLL clock handover
* ------------------------------------------------------------------

.subckt clock_switch ref pll sel rst_n out vdd vss

* ---------------------------------------------------------------- clocks

Nref_bar_n    ref_bar   ref    vss   vss   nmos_lvt   l=20n nfin=2     $ four TG gates and the small mux pair
Nref_bar_p    ref_bar   ref    vdd   vdd   pmos_lvt   l=20n nfin=2
Npll_bar_n    pll_bar   pll    vss   vss   nmos_lvt   l=20n nfin=4     $ four TG gates and the wide mux pair
Npll_bar_p    pll_bar   pll    vdd   vdd   pmos_lvt   l=20n nfin=4

* ---------------------------------------------------------------- requests

* select gated by reset
Nselect_n1    select_bar   sel      select_mid   vss   nmos_lvt   l=20n nfin=2
Nselect_n2    select_mid   rst_n    vss          vss   nmos_lvt   l=20n nfin=2
Nselect_p1    select_bar   sel      vdd          vdd   pmos_lvt   l=20n nfin=1
Nselect_p2    select_bar   rst_n    vdd          vdd   pmos_lvt   l=20n nfin=1

* reference request
Nref_req_n1   ref_request_b   select_bar     ref_req_mid   vss   nmos_lvt   l=20n nfin=3     $ two in series must beat a keeper
Nref_req_n2   ref_req_mid     pll_enable_b   vss           vss   nmos_lvt   l=20n nfin=3
Nref_req_p1   ref_request_b   select_bar     vdd           vdd   pmos_lvt   l=20n nfin=2
Nref_req_p2   ref_request_b   pll_enable_b   vdd           vdd   pmos_lvt   l=20n nfin=2

* PLL request, held off by clear_b so that a transparent master never
* fights the clear devices
Npll_req_n1   pll_request_b   sel            pll_req_mid1  vss   nmos_lvt   l=20n nfin=4     $ three in series must beat a keeper
Npll_req_n2   pll_req_mid1    clear_b        pll_req_mid2  vss   nmos_lvt   l=20n nfin=4
Npll_req_n3   pll_req_mid2    ref_enable_b   vss           vss   nmos_lvt   l=20n nfin=4
Npll_req_p1   pll_request_b   sel            vdd           vdd   pmos_lvt   l=20n nfin=2
Npll_req_p2   pll_request_b   clear_b        vdd           vdd   pmos_lvt   l=20n nfin=2
Npll_req_p3   pll_request_b   ref_enable_b   vdd           vdd   pmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- reference synchroniser

* Falling-edge static flops. The keepers are single rvt fins, weak enough
* for the transmission gate to overwrite without clocked feedback.
Nref1_tg_n    ref1_master     ref       ref_request_b  vss   nmos_lvt   l=20n nfin=2     $ overwrites the keeper
Nref1_tg_p    ref1_master     ref_bar   ref_request_b  vdd   pmos_lvt   l=20n nfin=2
Nref1_mf_n    ref1_master_b   ref1_master    vss    vss   nmos_lvt   l=20n nfin=2
Nref1_mf_p    ref1_master_b   ref1_master    vdd    vdd   pmos_lvt   l=20n nfin=2
Nref1_mk_n    ref1_master     ref1_master_b  vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Nref1_mk_p    ref1_master     ref1_master_b  vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper
Nref1_ts_n    ref1_slave      ref_bar   ref1_master_b  vss   nmos_lvt   l=20n nfin=2
Nref1_ts_p    ref1_slave      ref       ref1_master_b  vdd   pmos_lvt   l=20n nfin=2
Nref1_sf_n    ref1_q          ref1_slave     vss    vss   nmos_lvt   l=20n nfin=2
Nref1_sf_p    ref1_q          ref1_slave     vdd    vdd   pmos_lvt   l=20n nfin=2
Nref1_sk_n    ref1_slave      ref1_q         vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Nref1_sk_p    ref1_slave      ref1_q         vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper

Nref2_tg_n    ref2_master     ref       ref1_q         vss   nmos_lvt   l=20n nfin=2
Nref2_tg_p    ref2_master     ref_bar   ref1_q         vdd   pmos_lvt   l=20n nfin=2
Nref2_mf_n    ref2_master_b   ref2_master    vss    vss   nmos_lvt   l=20n nfin=2
Nref2_mf_p    ref2_master_b   ref2_master    vdd    vdd   pmos_lvt   l=20n nfin=2
Nref2_mk_n    ref2_master     ref2_master_b  vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Nref2_mk_p    ref2_master     ref2_master_b  vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper
Nref2_ts_n    ref2_slave      ref_bar   ref2_master_b  vss   nmos_lvt   l=20n nfin=2
Nref2_ts_p    ref2_slave      ref       ref2_master_b  vdd   pmos_lvt   l=20n nfin=2
Nref2_sf_n    ref_enable_b    ref2_slave     vss    vss   nmos_lvt   l=20n nfin=3     $ drives the mux
Nref2_sf_p    ref_enable_b    ref2_slave     vdd    vdd   pmos_lvt   l=20n nfin=3
Nref2_sk_n    ref2_slave      ref_enable_b   vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Nref2_sk_p    ref2_slave      ref_enable_b   vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper

* ---------------------------------------------------------------- PLL synchroniser

* Same flops with an asynchronous clear on every latch. Masters are set and
* slaves cleared because pll can stop at either level.
Npll1_tg_n    pll1_master     pll       pll_request_b  vss   nmos_lvt   l=20n nfin=2
Npll1_tg_p    pll1_master     pll_bar   pll_request_b  vdd   pmos_lvt   l=20n nfin=2
Npll1_mf_n    pll1_master_b   pll1_master    vss    vss   nmos_lvt   l=20n nfin=2
Npll1_mf_p    pll1_master_b   pll1_master    vdd    vdd   pmos_lvt   l=20n nfin=2
Npll1_mk_n    pll1_master     pll1_master_b  vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Npll1_mk_p    pll1_master     pll1_master_b  vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper
Npll1_mc      pll1_master     clear_b        vdd    vdd   pmos_lvt   l=20n nfin=2     $ beats the keeper
Npll1_ts_n    pll1_slave      pll_bar   pll1_master_b  vss   nmos_lvt   l=20n nfin=2
Npll1_ts_p    pll1_slave      pll       pll1_master_b  vdd   pmos_lvt   l=20n nfin=2
Npll1_sf_n    pll1_q          pll1_slave     vss    vss   nmos_lvt   l=20n nfin=2
Npll1_sf_p    pll1_q          pll1_slave     vdd    vdd   pmos_lvt   l=20n nfin=2
Npll1_sk_n    pll1_slave      pll1_q         vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Npll1_sk_p    pll1_slave      pll1_q         vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper
Npll1_sc      pll1_slave      clear          vss    vss   nmos_lvt   l=20n nfin=2     $ beats the keeper

Npll2_tg_n    pll2_master     pll       pll1_q         vss   nmos_lvt   l=20n nfin=2
Npll2_tg_p    pll2_master     pll_bar   pll1_q         vdd   pmos_lvt   l=20n nfin=2
Npll2_mf_n    pll2_master_b   pll2_master    vss    vss   nmos_lvt   l=20n nfin=2
Npll2_mf_p    pll2_master_b   pll2_master    vdd    vdd   pmos_lvt   l=20n nfin=2
Npll2_mk_n    pll2_master     pll2_master_b  vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Npll2_mk_p    pll2_master     pll2_master_b  vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper
Npll2_mc      pll2_master     clear_b        vdd    vdd   pmos_lvt   l=20n nfin=2
Npll2_ts_n    pll2_slave      pll_bar   pll2_master_b  vss   nmos_lvt   l=20n nfin=2
Npll2_ts_p    pll2_slave      pll       pll2_master_b  vdd   pmos_lvt   l=20n nfin=2
Npll2_sf_n    pll_enable_b    pll2_slave     vss    vss   nmos_lvt   l=20n nfin=3     $ drives the mux
Npll2_sf_p    pll_enable_b    pll2_slave     vdd    vdd   pmos_lvt   l=20n nfin=3
Npll2_sk_n    pll2_slave      pll_enable_b   vss    vss   nmos_rvt   l=20n nfin=1     $ keeper
Npll2_sk_p    pll2_slave      pll_enable_b   vdd    vdd   pmos_rvt   l=20n nfin=1     $ keeper
Npll2_sc      pll2_slave      clear          vss    vss   nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- release timeout

* Reference cycles are counted by charge sharing on count, because a static
* three-bit counter does not fit the device budget. Every reference high
* phase shares 50 fF charged to vdd with 400 fF through a transmission
* gate, and timeout_b trips after five to six cycles at every corner and
* crossing. The capacitors are large to keep hot leakage well below one step.
Ntimer_fill       charge   ref            vdd   vdd   pmos_rvt   l=20n nfin=2     $ rvt for low leakage
Ntimer_dump       count    ref            charge  vss nmos_rvt   l=20n nfin=2
Ntimer_dump_p     count    ref_bar        charge  vdd pmos_rvt   l=20n nfin=2     $ the NMOS alone stops a threshold below vdd, near the trip point at ss and -40 C
Ntimer_idle_sel   count    sel            vss   vss   nmos_rvt   l=20n nfin=2     $ PLL still requested
Ntimer_idle_pll   count    pll_enable_b   vss   vss   nmos_rvt   l=20n nfin=2     $ PLL side released
Ctimer_charge     charge   vss   {50f*cscale}
Ctimer_count      count    vss   {400f*cscale}

* detector and clear drivers
Ntimeout_n    timeout_b   count   vss   vss   nmos_lvt   l=20n nfin=1     $ trips near 0.33 V at tt
Ntimeout_p    timeout_b   count   vdd   vdd   pmos_lvt   l=20n nfin=1

Nclear_n1     clear       rst_n       clear_mid   vss   nmos_lvt   l=20n nfin=2
Nclear_n2     clear_mid   timeout_b   vss         vss   nmos_lvt   l=20n nfin=2
Nclear_p1     clear       rst_n       vdd         vdd   pmos_lvt   l=20n nfin=2
Nclear_p2     clear       timeout_b   vdd         vdd   pmos_lvt   l=20n nfin=2
Nclear_bar_n  clear_b     clear       vss         vss   nmos_lvt   l=20n nfin=2
Nclear_bar_p  clear_b     clear       vdd         vdd   pmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- output mux

* mux = (ref and enable) or (pll and enable), as a small OAI22 on the
* inverted clocks and enables. It drives only the buffer pair, and the skews
* of the four stages from pll to out cancel in pairs, which keeps the PLL
* duty cycle near 50 % at every corner.
Nmux_n1       mux         ref_bar        mux_mid   vss   nmos_lvt   l=20n nfin=2     $ small, it modulates the PLL fall
Nmux_n2       mux         ref_enable_b   mux_mid   vss   nmos_lvt   l=20n nfin=4
Nmux_n3       mux_mid     pll_bar        vss       vss   nmos_lvt   l=20n nfin=4
Nmux_n4       mux_mid     pll_enable_b   vss       vss   nmos_lvt   l=20n nfin=4
Nmux_p1       mux         ref_bar        mux_ref   vdd   pmos_lvt   l=20n nfin=3
Nmux_p2       mux_ref     ref_enable_b   vdd       vdd   pmos_lvt   l=20n nfin=3
Nmux_p3       mux         pll_bar        mux_pll   vdd   pmos_lvt   l=20n nfin=5
Nmux_p4       mux_pll     pll_enable_b   vdd       vdd   pmos_lvt   l=20n nfin=5

* buffer pair
Nout_bar_n    out_bar     mux            vss       vss   nmos_lvt   l=20n nfin=6
Nout_bar_p    out_bar     mux            vdd       vdd   pmos_lvt   l=20n nfin=6
Nout_n        out         out_bar        vss       vss   nmos_lvt   l=20n nfin=8
Nout_p        out         out_bar        vdd       vdd   pmos_lvt   l=20n nfin=10

* ---------------------------------------------------------------- wire loads

Cw_ref_bar          ref_bar          vss   {cwire}
Cw_pll_bar          pll_bar          vss   {cwire}
Cw_select_bar       select_bar       vss   {cwire}
Cw_select_mid       select_mid       vss   {cwire}
Cw_ref_request_b    ref_request_b    vss   {cwire}
Cw_ref_req_mid      ref_req_mid      vss   {cwire}
Cw_pll_request_b    pll_request_b    vss   {cwire}
Cw_pll_req_mid1     pll_req_mid1     vss   {cwire}
Cw_pll_req_mid2     pll_req_mid2     vss   {cwire}
Cw_ref1_master      ref1_master      vss   {cwire}
Cw_ref1_master_b    ref1_master_b    vss   {cwire}
Cw_ref1_slave       ref1_slave       vss   {cwire}
Cw_ref1_q           ref1_q           vss   {cwire}
Cw_ref2_master      ref2_master      vss   {cwire}
Cw_ref2_master_b    ref2_master_b    vss   {cwire}
Cw_ref2_slave       ref2_slave       vss   {cwire}
Cw_ref_enable_b     ref_enable_b     vss   {cwire}
Cw_pll1_master      pll1_master      vss   {cwire}
Cw_pll1_master_b    pll1_master_b    vss   {cwire}
Cw_pll1_slave       pll1_slave       vss   {cwire}
Cw_pll1_q           pll1_q           vss   {cwire}
Cw_pll2_master      pll2_master      vss   {cwire}
Cw_pll2_master_b    pll2_master_b    vss   {cwire}
Cw_pll2_slave       pll2_slave       vss   {cwire}
Cw_pll_enable_b     pll_enable_b     vss   {cwire}
Cw_charge           charge           vss   {cwire}
Cw_count            count            vss   {cwire}
Cw_timeout_b        timeout_b        vss   {cwire}
Cw_clear            clear            vss   {cwire}
Cw_clear_mid        clear_mid        vss   {cwire}
Cw_clear_b          clear_b          vss   {cwire}
Cw_mux_mid          mux_mid          vss   {cwire}
Cw_mux_ref          mux_ref          vss   {cwire}
Cw_mux_pll          mux_pll          vss   {cwire}
Cw_mux              mux              vss   {cwire}
Cw_out_bar          out_bar          vss   {cwire}

.ends clock_switch
