* ------------------------------------------------------------------------------
* iq_body.spice : idle supply current at in = 0.4, 1.0 and 1.6 V
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0

* supplies; the reference has a supply of its own, so vdd carries the buffer alone
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
iref   vref  ibias  5u

* three levels, 20 us each
vsrc   src   0      pwl(0 0.4  20u 0.4  20.1u 1.0  40u 1.0  40.1u 1.6  60u 1.6)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 lp in out       lazslew

* switch held open, on a supply of its own
vdds   vdds  0      {vdd}
xsw    vdds 0 0 out hold             sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
tran 20n 60u
meas tran idd_low  avg i(vdd) from=15u to=20u
meas tran idd_mid  avg i(vdd) from=35u to=40u
meas tran idd_high avg i(vdd) from=55u to=60u
let worst = max(abs(idd_low), abs(idd_mid))
let worst = max(worst, abs(idd_high))
let idd_ua = 1e6 * worst
print idd_ua
.endc
