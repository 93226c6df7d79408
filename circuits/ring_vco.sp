* ------------------------------------------------------------------
* ring_vco.sp  five-stage matched-current ring oscillator
* ------------------------------------------------------------------
.subckt ring_vco nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 ph0 ph1 ph2 ph3 ph4 vdd vss

* ---------------------------------------------------------------- ring
X0  ph4 ph0 nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter
X1  ph0 ph1 nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter
X2  ph1 ph2 nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter
X3  ph2 ph3 nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter
X4  ph3 ph4 nbias nfix pbias en1 en2 en3 en4 en5 en6 en7 vdd vss mc_inverter

* ---------------------------------------------------------------- dummy loads
* ph1 to ph4 carry a copy of the out_buffer first stage that ph0 drives.
* One nfin=6 instance has the same gate load as six nfin=1 units.
Nd1n    dl1    ph1    vss    vss  nmos_lvt   l=20n nfin=6
Nd1p    dl1    ph1    vdd    vdd  pmos_lvt   l=20n nfin=6
Nd2n    dl2    ph2    vss    vss  nmos_lvt   l=20n nfin=6
Nd2p    dl2    ph2    vdd    vdd  pmos_lvt   l=20n nfin=6
Nd3n    dl3    ph3    vss    vss  nmos_lvt   l=20n nfin=6
Nd3p    dl3    ph3    vdd    vdd  pmos_lvt   l=20n nfin=6
Nd4n    dl4    ph4    vss    vss  nmos_lvt   l=20n nfin=6
Nd4p    dl4    ph4    vdd    vdd  pmos_lvt   l=20n nfin=6

* ---------------------------------------------------------------- wire load
Cw_dl1  dl1  vss {cwire}
Cw_dl2  dl2  vss {cwire}
Cw_dl3  dl3  vss {cwire}
Cw_dl4  dl4  vss {cwire}
.ends ring_vco
