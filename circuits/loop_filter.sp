* ------------------------------------------------------------------
* loop_filter.sp  second-order loop filter on nbias
* ------------------------------------------------------------------
* Chosen with the pump code table from the model bench's measured Kv,
* pump currents and replica dynamics at tt, ss and ff: bandwidth 7.1 to
* 11.7 MHz and peaking at most 1.1 dB for every N (datasheet, section 5).
.subckt loop_filter nbias force vdd vss
R1     nbias  zero  {7k*rscale}     $ zero near 570 kHz with C1; its noise is a quarter of the jitter power
C1     zero   vss   {40p*cscale}    $ integrating capacitor, holds nbias when parked
C2     nbias  vss   {0.5p*cscale}   $ ripple pole near 46 MHz, four times the widest bandwidth

* ---------------------------------------------------------------- precharge
* force closes a switch across R1, so C1 follows the forced vmid within
* tens of nanoseconds. Charged through R1 (280 ns, 400 ns at ss), C1 held
* vmid and nbias up to 14 mV low for a microsecond after power-up, longer
* than the start wait. Both ends of the switch sit at the same DC level in
* lock, so its off-state leakage moves no charge off C1.
Nfrcinp forceb force  vdd   vdd  pmos_lvt l=20n nfin=1
Nfrcinn forceb force  vss   vss  nmos_lvt l=20n nfin=1
Nprn    nbias  force  zero  vss  nmos_lvt l=20n nfin=16  $ with the p side about 300 ohm, well under R1
Nprp    nbias  forceb zero  vdd  pmos_lvt l=20n nfin=16

Cw_zero   zero   vss {cwire}
Cw_forceb forceb vss {cwire}
.ends loop_filter
