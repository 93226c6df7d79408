* ------------------------------------------------------------------
* pll.sp  Junrail PLL top netlist
* ------------------------------------------------------------------

.subckt pll ref_in clk_out band0 band1 band2 icp0 icp1 icp2 icp3 div_sel0 div_sel1
+ force park sel rst_n vdd vss

* ---------------------------------------------------------------- reference and detector
Xrefbuf    ref_in ref                                            vdd vss ref_buffer
Xpfd       ref fb up upb dn dnb                                  vdd vss pfd

* ---------------------------------------------------------------- pump, bias and filter
Xbias      icp0 icp1 icp2 icp3 force vmid nfix pcp ncp           vdd vss bias
Xpump      up upb dn dnb park force vmid nbias pcp ncp           vdd vss charge_pump
Xfilter    nbias force                                           vdd vss loop_filter

* ---------------------------------------------------------------- oscillator
Xdecoder   band0 band1 band2 en1 en2 en3 en4 en5 en6 en7
+          enb1 enb2 enb3 enb4 enb5 enb6 enb7                    vdd vss band_decoder
Xpbias     nbias nfix vmid en1 en2 en3 en4 en5 en6 en7 force pbias vdd vss pbias_gen
Xring      nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 ph0 ph1 ph2 ph3 ph4 vdd vss ring_vco
Xbuffer    ph0 dcc vco_clk                                       vdd vss out_buffer
Xcorrector vco_clk dcc                                           vdd vss duty_corrector
Cload      vco_clk vss {20f*cscale}

* ---------------------------------------------------------------- feedback divider
Xdiv2      vco_clk half halfb                                    vdd vss tspc_div2
Xcounter   half div_sel0 div_sel1 fb                             vdd vss prog_counter

* ---------------------------------------------------------------- output
Xswitch    ref vco_clk sel rst_n clk_out                         vdd vss clock_switch

* ---------------------------------------------------------------- wire loads
Cw_ref     ref     vss {cwire}
Cw_fb      fb      vss {cwire}
Cw_up      up      vss {cwire}
Cw_upb     upb     vss {cwire}
Cw_dn      dn      vss {cwire}
Cw_dnb     dnb     vss {cwire}
Cw_vmid    vmid    vss {cwire}
Cw_nfix    nfix    vss {cwire}
Cw_pcp     pcp     vss {cwire}
Cw_ncp     ncp     vss {cwire}
Cw_nbias   nbias   vss {cwire}
Cw_pbias   pbias   vss {cwire}
Cw_ph0     ph0     vss {cwire}
Cw_ph1     ph1     vss {cwire}
Cw_ph2     ph2     vss {cwire}
Cw_ph3     ph3     vss {cwire}
Cw_ph4     ph4     vss {cwire}
Cw_vco_clk vco_clk vss {cwire}
Cw_dcc     dcc     vss {cwire}
Cw_half    half    vss {cwire}
Cw_halfb   halfb   vss {cwire}
Cw_en1     en1     vss {cwire}
Cw_enb1    enb1    vss {cwire}
Cw_en2     en2     vss {cwire}
Cw_enb2    enb2    vss {cwire}
Cw_en3     en3     vss {cwire}
Cw_enb3    enb3    vss {cwire}
Cw_en4     en4     vss {cwire}
Cw_enb4    enb4    vss {cwire}
Cw_en5     en5     vss {cwire}
Cw_enb5    enb5    vss {cwire}
Cw_en6     en6     vss {cwire}
Cw_enb6    enb6    vss {cwire}
Cw_en7     en7     vss {cwire}
Cw_enb7    enb7    vss {cwire}
.ends pll
