* ------------------------------------------------------------------------------
* thd_body.spice : 1.0 Vpp 50 kHz sine about 1.0 V, switch closed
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

* source, 10 kOhm
vsrc   src   0      sin(1.0 0.5 50k)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 lp in out       lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* two cycles to settle, two measured
.control
set wr_singlescale
set wr_vecnames
tran 5n 80u 0 10n
wrdata thd.txt v(src) v(hold)
.endc
