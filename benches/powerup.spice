lazslew power-up from a ramped supply

* ------------------------------------------------------------------------------
* powerup.spice : supply and reference ramp, idle current after start
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3

* supply and reference rise together over 10 us
vdd    vdd   0      pwl(0 0  10u {vdd})
vref   vref  0      pwl(0 0  10u {vdd})
iref   vref  ibias  5u

vsrc   src   0      1.0
rsrc   src   in     10k

xdut   vdd 0 ibias 0 0 in out        lazslew

* switch held closed, driven from the ramping supply
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* The run starts from 0 V on every node, so no operating point can pick the state.
.control
tran 10n 60u uic
meas tran idd_start avg i(vdd) from=50u to=60u
meas tran out_start avg v(out) from=50u to=60u
let idd_ua = -1e6 * idd_start
let error_mv = 1e3 * (out_start - 1.0)
print idd_ua error_mv
.endc

.end
