* ------------------------------------------------------------------------------
* step_body.spice : 20 mV step at mid-range, switch closed
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* supplies and reference
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
iref   vref  ibias  5u

* up at 1 us, down at 2 us, 2 ns edges
vsrc   src   0      pwl(0 0.99  1u 0.99  1.002u 1.01  2u 1.01  2.002u 0.99)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 lp in out       lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
tran 0.1n 3u
meas tran base_up   avg v(out) from=0.9u  to=1u
meas tran peak_up   max v(out) from=1u    to=2u
meas tran final_up  avg v(out) from=1.9u  to=2u
meas tran peak_down min v(out) from=2u    to=3u
meas tran final_dn  avg v(out) from=2.9u  to=3u
let rise = 100 * (peak_up - final_up) / (final_up - base_up)
let fall = 100 * (final_dn - peak_down) / (final_up - final_dn)
let overshoot_pct = max(rise, fall)
print overshoot_pct
.endc
