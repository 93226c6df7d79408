* ------------------------------------------------------------------
* loop_filter.sp  passive second-order loop filter on nbias
* ------------------------------------------------------------------
* Chosen with the pump code table from the model bench's measured Kv,
* pump currents and replica dynamics at tt, ss and ff: bandwidth 7.1 to
* 11.7 MHz and peaking at most 1.1 dB for every N (datasheet, section 5).
.subckt loop_filter nbias vss
R1     nbias  zero  {7k*rscale}     $ zero near 570 kHz with C1; its noise is a quarter of the jitter power
C1     zero   vss   {40p*cscale}    $ integrating capacitor, holds nbias when parked
C2     nbias  vss   {0.5p*cscale}   $ ripple pole near 46 MHz, four times the widest bandwidth
Cw_zero zero  vss   {cwire}
.ends loop_filter
