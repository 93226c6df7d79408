* ------------------------------------------------------------------
* band_decoder.sp  binary band code to thermometer leg enables
* ------------------------------------------------------------------
.subckt band_decoder band0 band1 band2 en1 en2 en3 en4 en5 en6 en7 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss

* ---------------------------------------------------------------- enb1 = not(band >= 1)
Np1a    x1a    band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Np1b    x1b    band1  x1a    vdd  pmos_lvt   l=20n nfin=2
Np1c    enb1   band0  x1b    vdd  pmos_lvt   l=20n nfin=2
Nn1a    enb1   band2  vss    vss  nmos_lvt   l=20n nfin=2
Nn1b    enb1   band1  vss    vss  nmos_lvt   l=20n nfin=2
Nn1c    enb1   band0  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- enb2 = not(band >= 2)
Np2a    x2a    band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Np2b    enb2   band1  x2a    vdd  pmos_lvt   l=20n nfin=2
Nn2a    enb2   band2  vss    vss  nmos_lvt   l=20n nfin=2
Nn2b    enb2   band1  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- enb3 = not(band >= 3)
Np3a    x3a    band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Np3b    enb3   band1  x3a    vdd  pmos_lvt   l=20n nfin=2
Np3c    enb3   band0  x3a    vdd  pmos_lvt   l=20n nfin=2
Nn3a    enb3   band2  vss    vss  nmos_lvt   l=20n nfin=2
Nn3b    enb3   band1  y3a    vss  nmos_lvt   l=20n nfin=2
Nn3c    y3a    band0  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- enb4 = not(band >= 4)
Np4a    enb4   band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Nn4a    enb4   band2  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- enb5 = not(band >= 5)
Np5a    enb5   band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Np5b    enb5   band1  x5a    vdd  pmos_lvt   l=20n nfin=2
Np5c    x5a    band0  vdd    vdd  pmos_lvt   l=20n nfin=2
Nn5a    enb5   band2  y5a    vss  nmos_lvt   l=20n nfin=2
Nn5b    y5a    band1  vss    vss  nmos_lvt   l=20n nfin=2
Nn5c    y5a    band0  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- enb6 = not(band >= 6)
Np6a    enb6   band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Np6b    enb6   band1  vdd    vdd  pmos_lvt   l=20n nfin=2
Nn6a    enb6   band2  y6a    vss  nmos_lvt   l=20n nfin=2
Nn6b    y6a    band1  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- enb7 = not(band >= 7)
Np7a    enb7   band2  vdd    vdd  pmos_lvt   l=20n nfin=2
Np7b    enb7   band1  vdd    vdd  pmos_lvt   l=20n nfin=2
Np7c    enb7   band0  vdd    vdd  pmos_lvt   l=20n nfin=2
Nn7a    enb7   band2  y7a    vss  nmos_lvt   l=20n nfin=2
Nn7b    y7a    band1  y7b    vss  nmos_lvt   l=20n nfin=2
Nn7c    y7b    band0  vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- true outputs
Npo1    en1    enb1   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno1    en1    enb1   vss    vss  nmos_lvt   l=20n nfin=2
Npo2    en2    enb2   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno2    en2    enb2   vss    vss  nmos_lvt   l=20n nfin=2
Npo3    en3    enb3   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno3    en3    enb3   vss    vss  nmos_lvt   l=20n nfin=2
Npo4    en4    enb4   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno4    en4    enb4   vss    vss  nmos_lvt   l=20n nfin=2
Npo5    en5    enb5   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno5    en5    enb5   vss    vss  nmos_lvt   l=20n nfin=2
Npo6    en6    enb6   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno6    en6    enb6   vss    vss  nmos_lvt   l=20n nfin=2
Npo7    en7    enb7   vdd    vdd  pmos_lvt   l=20n nfin=2
Nno7    en7    enb7   vss    vss  nmos_lvt   l=20n nfin=2

* ---------------------------------------------------------------- wire load
Cw_x1a   x1a   vss {cwire}
Cw_x1b   x1b   vss {cwire}
Cw_x2a   x2a   vss {cwire}
Cw_x3a   x3a   vss {cwire}
Cw_y3a   y3a   vss {cwire}
Cw_x5a   x5a   vss {cwire}
Cw_y5a   y5a   vss {cwire}
Cw_y6a   y6a   vss {cwire}
Cw_y7a   y7a   vss {cwire}
Cw_y7b   y7b   vss {cwire}
.ends band_decoder
