Thermal noise of a 10 kohm resistor at 27 C
.temp 27
Vin in 0 dc 0 ac 1
R1 in out 10k
R2 out 0 10k
.control
set filetype=ascii
noise v(out) Vin dec 1 1k 1meg 1
setplot noise1
write noise_resistor.raw
.endc
.end
