* ------------------------------------------------------------------
* loop_filter.sp  passive second-order loop filter on nbias
* ------------------------------------------------------------------
.subckt loop_filter nbias vss
R1     nbias  zero  {7k*rscale}     $ sets the stabilising zero with C1
C1     zero   vss   {25p*cscale}    $ integrating capacitor, holds nbias when parked
C2     nbias  vss   {0.6p*cscale}   $ ripple pole near 40 MHz, well above the crossover
Cw_zero zero  vss   {cwire}
.ends loop_filter
