* ------------------------------------------------------------------
* ref_buffer.sp  CMOS input buffer for the reference
* ------------------------------------------------------------------

.subckt ref_buffer in out vdd vss

Npin    middle  in      vdd  vdd  pmos_lvt  l=20n  nfin=1  $ light load on the 200 ohm source
Nnin    middle  in      vss  vss  nmos_lvt  l=20n  nfin=1  $ as above
Npout   drive   middle  vdd  vdd  pmos_lvt  l=20n  nfin=1  $ smallest device
Nnout   drive   middle  vss  vss  nmos_rvt  l=20n  nfin=1  $ rvt slows the falling edge

* The series resistor slows the edges at the pfd ref pin to about
* 16 to 22 ps at tt, matching the counter's fb edges so that the two
* PFD inputs fire with the same delay. A stacked output stage would
* do the same but does not fit the device budget.
Rout    drive   out     {10e3*rscale}

Cw_middle  middle  vss  {cwire}
Cw_drive   drive   vss  {cwire}

.ends ref_buffer
