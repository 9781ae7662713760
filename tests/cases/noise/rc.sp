* RC low-pass for the noise reader: 500 kOhm and 1 pF, pole at 318 kHz
.temp 27
.subckt resistor a b
r1 a b 500k
.ends
vin in 0 dc 0 ac 1
xr1 in out resistor
c1 out 0 1p
.control
noise v(out) vin dec 20 1 100g 1
setplot previous
write rc.raw
.endc
.end
