lazslew sampling switch on-resistance over the signal range

* ------------------------------------------------------------------------------
* ron.spice : switch on-resistance, 0.4 to 1.6 V
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3

* supply and stimulus
vdd      vdd  0  {vdd}
vsig     a    0  1.0
itest    0    b  10u

xswitch  vdd  0  vdd  a  b  sample_switch

* resistance sweep
.control
dc vsig 0.4 1.6 0.01
let ron = (v(b) - v(a)) / 10e-6
let ron_max = vecmax(ron)
echo ron_max_ohm = $&ron_max
.endc

.end
