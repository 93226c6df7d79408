* ------------------------------------------------------------------
* pbias_gen.sp  replica loop that sets the pull-up bias
* ------------------------------------------------------------------
.subckt pbias_gen nbias nfix vmid en1 en2 en3 en4 en5 en6 en7 force pbias vdd vss

* ---------------------------------------------------------------- replica half cell
Xrep    rep    rep    nbias  nfix   pbias  en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter

* ---------------------------------------------------------------- mode
Nfrcp   forceb force  vdd    vdd  pmos_lvt   l=20n nfin=1
Nfrcn   forceb force  vss    vss  nmos_lvt   l=20n nfin=1

* ---------------------------------------------------------------- input pair
Nia1    da     rep    ia1    vss  nmos_slvt  l=20n nfin=240 $ wide: low input noise, and tail headroom in fast mode
Nia2    ia1    rep    tail   vss  nmos_slvt  l=20n nfin=240
Nia3    da     rep    ia3    vss  nmos_slvt  l=20n nfin=240
Nia4    ia3    rep    tail   vss  nmos_slvt  l=20n nfin=240
Nib1    pbias  vmid   ib1    vss  nmos_slvt  l=20n nfin=240
Nib2    ib1    vmid   tail   vss  nmos_slvt  l=20n nfin=240
Nib3    pbias  vmid   ib3    vss  nmos_slvt  l=20n nfin=240
Nib4    ib3    vmid   tail   vss  nmos_slvt  l=20n nfin=240

* ---------------------------------------------------------------- load mirror
* The slow mirror runs near the ring's pull-up current density, so the
* diode sits close to pbias and the systematic offset is small. The wide
* mirror joins it only in fast mode. Left on in slow mode, it would run
* far below that density, and at 125 C the offset would move pbias by
* several millivolts between the modes.
Nma1    ma     da     vdd    vdd  pmos_lvt   l=20n nfin=12
Nma2    da     da     ma     vdd  pmos_lvt   l=20n nfin=12
Nmb1    mb     da     vdd    vdd  pmos_lvt   l=20n nfin=12
Nmb2    pbias  da     mb     vdd  pmos_lvt   l=20n nfin=12
Nwa0    wa0    forceb vdd    vdd  pmos_rvt   l=20n nfin=2400 $ rvt, low leakage at 125 C while off
Nwa1    wa1    da     wa0    vdd  pmos_lvt   l=20n nfin=2400
Nwa2    da     da     wa1    vdd  pmos_lvt   l=20n nfin=2400
Nwb0    wb0    forceb vdd    vdd  pmos_rvt   l=20n nfin=2400
Nwb1    wb1    da     wb0    vdd  pmos_lvt   l=20n nfin=2400
Nwb2    pbias  da     wb1    vdd  pmos_lvt   l=20n nfin=2400

* ---------------------------------------------------------------- tail
* The tail current is a copy of the pull-up current taken from pbias,
* so the amplifier gain follows the band and cancels most of the band
* dependence of the replica gain. rvt sources also flatten the loop
* gain over the corners, because their share of the lvt current grows
* with temperature. The ring's pull-up gates leak a few nanoamperes into
* pbias, which the slow amplifier sinks, and through this tail that
* leaves an open-loop pole near 300 Hz in the right half plane. The
* closed loop is stable because the DC loop gain is well above one.
*
* Every source and mirror device below is built from units on shared
* mid nodes, because the threshold offset is drawn per instance and one
* wide device keeps all of it. As single devices they spread the slow
* mirror current by a factor of 3.3 at 2 sigma at tt (5.4 at ff), and the
* loop's unity-gain frequency with it. The units bring this to 1.6 (1.9).

* slow source
Nsa1    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 36 units of 1 fin, slow mode, unity gain 0.3 to 1.4 MHz
Nsb1    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 1 of 36
Nsa2    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 2 of 36
Nsb2    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 2 of 36
Nsa3    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 3 of 36
Nsb3    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 3 of 36
Nsa4    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 4 of 36
Nsb4    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 4 of 36
Nsa5    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 5 of 36
Nsb5    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 5 of 36
Nsa6    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 6 of 36
Nsb6    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 6 of 36
Nsa7    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 7 of 36
Nsb7    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 7 of 36
Nsa8    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 8 of 36
Nsb8    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 8 of 36
Nsa9    sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 9 of 36
Nsb9    tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 9 of 36
Nsa10   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 10 of 36
Nsb10   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 10 of 36
Nsa11   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 11 of 36
Nsb11   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 11 of 36
Nsa12   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 12 of 36
Nsb12   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 12 of 36
Nsa13   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 13 of 36
Nsb13   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 13 of 36
Nsa14   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 14 of 36
Nsb14   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 14 of 36
Nsa15   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 15 of 36
Nsb15   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 15 of 36
Nsa16   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 16 of 36
Nsb16   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 16 of 36
Nsa17   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 17 of 36
Nsb17   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 17 of 36
Nsa18   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 18 of 36
Nsb18   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 18 of 36
Nsa19   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 19 of 36
Nsb19   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 19 of 36
Nsa20   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 20 of 36
Nsb20   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 20 of 36
Nsa21   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 21 of 36
Nsb21   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 21 of 36
Nsa22   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 22 of 36
Nsb22   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 22 of 36
Nsa23   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 23 of 36
Nsb23   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 23 of 36
Nsa24   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 24 of 36
Nsb24   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 24 of 36
Nsa25   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 25 of 36
Nsb25   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 25 of 36
Nsa26   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 26 of 36
Nsb26   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 26 of 36
Nsa27   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 27 of 36
Nsb27   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 27 of 36
Nsa28   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 28 of 36
Nsb28   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 28 of 36
Nsa29   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 29 of 36
Nsb29   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 29 of 36
Nsa30   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 30 of 36
Nsb30   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 30 of 36
Nsa31   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 31 of 36
Nsb31   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 31 of 36
Nsa32   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 32 of 36
Nsb32   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 32 of 36
Nsa33   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 33 of 36
Nsb33   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 33 of 36
Nsa34   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 34 of 36
Nsb34   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 34 of 36
Nsa35   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 35 of 36
Nsb35   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 35 of 36
Nsa36   sa     pbias  vdd    vdd  pmos_rvt   l=20n nfin=1    $ 36 of 36
Nsb36   tb     pbias  sa     vdd  pmos_rvt   l=20n nfin=1    $ 36 of 36

* fast source
Nfs     fs     forceb vdd    vdd  pmos_rvt   l=20n nfin=3400 $ switch, its offset barely moves the current
Nfa1    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 47 units, fast mode, 260 times the slow source
Nfb1    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 1 of 47
Nfa2    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 2 of 47
Nfb2    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 2 of 47
Nfa3    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 3 of 47
Nfb3    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 3 of 47
Nfa4    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 4 of 47
Nfb4    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 4 of 47
Nfa5    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 5 of 47
Nfb5    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 5 of 47
Nfa6    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 6 of 47
Nfb6    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 6 of 47
Nfa7    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 7 of 47
Nfb7    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 7 of 47
Nfa8    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 8 of 47
Nfb8    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 8 of 47
Nfa9    fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 9 of 47
Nfb9    tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 9 of 47
Nfa10   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 10 of 47
Nfb10   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 10 of 47
Nfa11   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 11 of 47
Nfb11   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 11 of 47
Nfa12   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 12 of 47
Nfb12   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 12 of 47
Nfa13   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 13 of 47
Nfb13   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 13 of 47
Nfa14   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 14 of 47
Nfb14   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 14 of 47
Nfa15   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 15 of 47
Nfb15   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 15 of 47
Nfa16   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 16 of 47
Nfb16   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 16 of 47
Nfa17   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 17 of 47
Nfb17   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 17 of 47
Nfa18   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 18 of 47
Nfb18   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 18 of 47
Nfa19   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 19 of 47
Nfb19   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 19 of 47
Nfa20   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 20 of 47
Nfb20   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 20 of 47
Nfa21   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 21 of 47
Nfb21   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 21 of 47
Nfa22   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 22 of 47
Nfb22   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 22 of 47
Nfa23   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 23 of 47
Nfb23   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 23 of 47
Nfa24   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 24 of 47
Nfb24   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 24 of 47
Nfa25   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 25 of 47
Nfb25   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 25 of 47
Nfa26   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 26 of 47
Nfb26   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 26 of 47
Nfa27   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 27 of 47
Nfb27   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 27 of 47
Nfa28   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 28 of 47
Nfb28   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 28 of 47
Nfa29   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 29 of 47
Nfb29   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 29 of 47
Nfa30   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 30 of 47
Nfb30   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 30 of 47
Nfa31   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 31 of 47
Nfb31   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 31 of 47
Nfa32   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 32 of 47
Nfb32   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 32 of 47
Nfa33   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 33 of 47
Nfb33   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 33 of 47
Nfa34   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 34 of 47
Nfb34   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 34 of 47
Nfa35   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 35 of 47
Nfb35   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 35 of 47
Nfa36   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 36 of 47
Nfb36   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 36 of 47
Nfa37   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 37 of 47
Nfb37   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 37 of 47
Nfa38   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 38 of 47
Nfb38   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 38 of 47
Nfa39   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 39 of 47
Nfb39   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 39 of 47
Nfa40   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 40 of 47
Nfb40   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 40 of 47
Nfa41   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 41 of 47
Nfb41   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 41 of 47
Nfa42   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 42 of 47
Nfb42   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 42 of 47
Nfa43   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 43 of 47
Nfb43   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 43 of 47
Nfa44   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 44 of 47
Nfb44   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 44 of 47
Nfa45   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 45 of 47
Nfb45   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 45 of 47
Nfa46   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 46 of 47
Nfb46   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 46 of 47
Nfa47   fa     pbias  fs     vdd  pmos_rvt   l=20n nfin=200  $ 47 of 47
Nfb47   tb     pbias  fa     vdd  pmos_rvt   l=20n nfin=200  $ 47 of 47

* tail mirror
Ntd1a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 48 units a side, ratio offset near the slow source's
Ntd1b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 1 of 48
Ntd2a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 2 of 48
Ntd2b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 2 of 48
Ntd3a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 3 of 48
Ntd3b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 3 of 48
Ntd4a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 4 of 48
Ntd4b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 4 of 48
Ntd5a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 5 of 48
Ntd5b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 5 of 48
Ntd6a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 6 of 48
Ntd6b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 6 of 48
Ntd7a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 7 of 48
Ntd7b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 7 of 48
Ntd8a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 8 of 48
Ntd8b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 8 of 48
Ntd9a   tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 9 of 48
Ntd9b   td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 9 of 48
Ntd10a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 10 of 48
Ntd10b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 10 of 48
Ntd11a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 11 of 48
Ntd11b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 11 of 48
Ntd12a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 12 of 48
Ntd12b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 12 of 48
Ntd13a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 13 of 48
Ntd13b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 13 of 48
Ntd14a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 14 of 48
Ntd14b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 14 of 48
Ntd15a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 15 of 48
Ntd15b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 15 of 48
Ntd16a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 16 of 48
Ntd16b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 16 of 48
Ntd17a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 17 of 48
Ntd17b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 17 of 48
Ntd18a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 18 of 48
Ntd18b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 18 of 48
Ntd19a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 19 of 48
Ntd19b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 19 of 48
Ntd20a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 20 of 48
Ntd20b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 20 of 48
Ntd21a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 21 of 48
Ntd21b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 21 of 48
Ntd22a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 22 of 48
Ntd22b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 22 of 48
Ntd23a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 23 of 48
Ntd23b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 23 of 48
Ntd24a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 24 of 48
Ntd24b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 24 of 48
Ntd25a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 25 of 48
Ntd25b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 25 of 48
Ntd26a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 26 of 48
Ntd26b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 26 of 48
Ntd27a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 27 of 48
Ntd27b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 27 of 48
Ntd28a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 28 of 48
Ntd28b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 28 of 48
Ntd29a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 29 of 48
Ntd29b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 29 of 48
Ntd30a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 30 of 48
Ntd30b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 30 of 48
Ntd31a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 31 of 48
Ntd31b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 31 of 48
Ntd32a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 32 of 48
Ntd32b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 32 of 48
Ntd33a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 33 of 48
Ntd33b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 33 of 48
Ntd34a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 34 of 48
Ntd34b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 34 of 48
Ntd35a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 35 of 48
Ntd35b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 35 of 48
Ntd36a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 36 of 48
Ntd36b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 36 of 48
Ntd37a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 37 of 48
Ntd37b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 37 of 48
Ntd38a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 38 of 48
Ntd38b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 38 of 48
Ntd39a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 39 of 48
Ntd39b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 39 of 48
Ntd40a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 40 of 48
Ntd40b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 40 of 48
Ntd41a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 41 of 48
Ntd41b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 41 of 48
Ntd42a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 42 of 48
Ntd42b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 42 of 48
Ntd43a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 43 of 48
Ntd43b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 43 of 48
Ntd44a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 44 of 48
Ntd44b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 44 of 48
Ntd45a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 45 of 48
Ntd45b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 45 of 48
Ntd46a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 46 of 48
Ntd46b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 46 of 48
Ntd47a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 47 of 48
Ntd47b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 47 of 48
Ntd48a  tb     tb     td     vss  nmos_lvt   l=20n nfin=50   $ 48 of 48
Ntd48b  td     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 48 of 48
Nta1a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 1 of 48
Nta1b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 1 of 48
Nta2a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 2 of 48
Nta2b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 2 of 48
Nta3a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 3 of 48
Nta3b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 3 of 48
Nta4a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 4 of 48
Nta4b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 4 of 48
Nta5a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 5 of 48
Nta5b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 5 of 48
Nta6a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 6 of 48
Nta6b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 6 of 48
Nta7a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 7 of 48
Nta7b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 7 of 48
Nta8a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 8 of 48
Nta8b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 8 of 48
Nta9a   tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 9 of 48
Nta9b   ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 9 of 48
Nta10a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 10 of 48
Nta10b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 10 of 48
Nta11a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 11 of 48
Nta11b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 11 of 48
Nta12a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 12 of 48
Nta12b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 12 of 48
Nta13a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 13 of 48
Nta13b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 13 of 48
Nta14a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 14 of 48
Nta14b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 14 of 48
Nta15a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 15 of 48
Nta15b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 15 of 48
Nta16a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 16 of 48
Nta16b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 16 of 48
Nta17a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 17 of 48
Nta17b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 17 of 48
Nta18a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 18 of 48
Nta18b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 18 of 48
Nta19a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 19 of 48
Nta19b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 19 of 48
Nta20a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 20 of 48
Nta20b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 20 of 48
Nta21a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 21 of 48
Nta21b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 21 of 48
Nta22a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 22 of 48
Nta22b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 22 of 48
Nta23a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 23 of 48
Nta23b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 23 of 48
Nta24a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 24 of 48
Nta24b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 24 of 48
Nta25a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 25 of 48
Nta25b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 25 of 48
Nta26a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 26 of 48
Nta26b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 26 of 48
Nta27a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 27 of 48
Nta27b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 27 of 48
Nta28a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 28 of 48
Nta28b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 28 of 48
Nta29a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 29 of 48
Nta29b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 29 of 48
Nta30a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 30 of 48
Nta30b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 30 of 48
Nta31a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 31 of 48
Nta31b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 31 of 48
Nta32a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 32 of 48
Nta32b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 32 of 48
Nta33a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 33 of 48
Nta33b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 33 of 48
Nta34a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 34 of 48
Nta34b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 34 of 48
Nta35a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 35 of 48
Nta35b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 35 of 48
Nta36a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 36 of 48
Nta36b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 36 of 48
Nta37a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 37 of 48
Nta37b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 37 of 48
Nta38a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 38 of 48
Nta38b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 38 of 48
Nta39a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 39 of 48
Nta39b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 39 of 48
Nta40a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 40 of 48
Nta40b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 40 of 48
Nta41a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 41 of 48
Nta41b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 41 of 48
Nta42a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 42 of 48
Nta42b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 42 of 48
Nta43a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 43 of 48
Nta43b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 43 of 48
Nta44a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 44 of 48
Nta44b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 44 of 48
Nta45a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 45 of 48
Nta45b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 45 of 48
Nta46a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 46 of 48
Nta46b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 46 of 48
Nta47a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 47 of 48
Nta47b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 47 of 48
Nta48a  tail   tb     ta     vss  nmos_lvt   l=20n nfin=50   $ 48 of 48
Nta48b  ta     tb     vss    vss  nmos_lvt   l=20n nfin=50   $ 48 of 48

* ---------------------------------------------------------------- start
* With pbias at vdd every tail source above is off and the amplifier
* would hold there, as it does when vdd ramps with Cp holding pbias to
* it. nfix stacks keep a tail current flowing whatever pbias is: one
* unit always, so the amplifier can always pull pbias down, and 320 more
* in fast mode. With 32 (about 50 uA) pbias left vdd at only 0.25 V/us
* after a supply ramp and took over a microsecond to reach the replica's
* level. With 320 (about 500 uA into Cp once nfix is up) it gets there
* about 100 ns after the ramp at tt. The switch is off in slow mode, so
* the slow amplifier keeps its current and noise.
Nst1    tail   nfix   st     vss  nmos_lvt   l=20n nfin=1   $ one ring leg unit, about 1.6 uA
Nst2    st     nfix   vss    vss  nmos_lvt   l=20n nfin=1
Nsf0    tail   force  sf0    vss  nmos_rvt   l=20n nfin=320 $ fast mode only; rvt, low leakage into the slow tail at 125 C
Nsf1    sf0    nfix   sf1    vss  nmos_lvt   l=20n nfin=320 $ about 500 uA, half the fast tail, for a start within 300 ns
Nsf2    sf1    nfix   vss    vss  nmos_lvt   l=20n nfin=320

* ---------------------------------------------------------------- compensation
Cp      pbias  vdd    {200p*cscale}                         $ dominant pole, and pbias follows vdd

* ---------------------------------------------------------------- wire load
Cw_rep    rep    vss {cwire}
Cw_forceb forceb vss {cwire}
Cw_ia1    ia1    vss {cwire}
Cw_ia3    ia3    vss {cwire}
Cw_ib1    ib1    vss {cwire}
Cw_ib3    ib3    vss {cwire}
Cw_tail   tail   vss {cwire}
Cw_da     da     vss {cwire}
Cw_ma     ma     vss {cwire}
Cw_mb     mb     vss {cwire}
Cw_wa0    wa0    vss {cwire}
Cw_wa1    wa1    vss {cwire}
Cw_wb0    wb0    vss {cwire}
Cw_wb1    wb1    vss {cwire}
Cw_sa     sa     vss {cwire}
Cw_tb     tb     vss {cwire}
Cw_fs     fs     vss {cwire}
Cw_fa     fa     vss {cwire}
Cw_td     td     vss {cwire}
Cw_ta     ta     vss {cwire}
Cw_st     st     vss {cwire}
Cw_sf0    sf0    vss {cwire}
Cw_sf1    sf1    vss {cwire}
.ends pbias_gen
