lazslew settling of a full-range step, switch closed

* ------------------------------------------------------------------------------
* settle.spice : 0.4 to 1.6 V step and back onto 4 pF
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* supplies and reference
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
iref   vref  ibias  5u

* source, 10 kOhm with 2 ns edges
vsrc   src   0      pwl(0 0.4  1u 0.4  1.002u 1.6  2u 1.6  2.002u 0.4)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 in out          lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3u
wrdata settle.txt v(src) v(hold) i(vdd)
.endc

.end
