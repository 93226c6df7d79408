Thermal noise of two 10 kohm resistors, one inside xcorrector
* Generates corrector_noise.raw beside it: ngspice -b corrector_noise.sp
.temp 27
.subckt half a b
Rhalf a b 10k
.ends half
Vin in 0 dc 0 ac 1
Xcorrector in out half
Rtop out 0 10k
.control
set filetype=ascii
noise v(out) Vin dec 1 1k 1meg 1
setplot noise1
write corrector_noise.raw
.endc
.end
