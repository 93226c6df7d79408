Junrail behavioural loop at tt, N = 16
* ------------------------------------------------------------------
* loop.sp  behavioural loop for bench and lock-criterion checks
* ------------------------------------------------------------------
* Not part of the product: ideal PFD, pump, oscillator and divider
* around the product loop filter. Used to settle the loop bench, its
* measurements and the lock criterion before transistors go in.

.param vdd=0.70 rscale=1.0 cscale=1.0 cwire=0.15f
.param icp=20u kv=5g f0=4.0g ndiv=16 vlock=0.35 tref=4n terr=100p
.include ../circuits/loop_filter.sp

* ---------------------------------------------------------------- reference
Vref  ref 0 pulse(0 {vdd} {tref/4+terr} 15p 15p {tref/2-15p} {tref})

* ---------------------------------------------------------------- oscillator and divider
* Phase in cycles integrates on a 1 F capacitor.
Bosc  0 phase i = {f0} + {kv}*(v(nbias)-{vlock})
Cosc  phase 0 1
Bfb   fb 0 v = {vdd/2}*(1 + tanh(40*sin(2*pi*v(phase)/{ndiv})))

* ---------------------------------------------------------------- detector
Aadc  [ref fb] [dref dfb] adc
Aup   one dref null reset up_d upb_d dff
Adn   one dfb  null reset dn_d dnb_d dff
Arst  [up_d dn_d] reset and35
Aone  one pullup
Adac  [up_d dn_d] [up dn] dac
.model adc     adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac     dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model dff     d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and35   d_and(rise_delay=35p fall_delay=1e-12)
.model pullup  d_pullup(load=0)

* ---------------------------------------------------------------- pump and filter
Bcp   0 nbias i = {icp}*(v(up)-v(dn))/{vdd}
Xlf   nbias 0 loop_filter

* The divider starts a quarter cycle before its first rising edge.
.ic v(nbias)={vlock} v(xlf.zero)={vlock} v(phase)={-ndiv/4}
.tran 1p 300n 0 5p uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop_behavioural.txt v(ref) v(fb) v(nbias) v(up) v(dn)
.endc
.end
