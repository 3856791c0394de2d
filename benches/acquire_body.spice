* ------------------------------------------------------------------------------
* acquire_body.spice : SAR sequence, switch opens, input steps, switch closes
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

* source, 10 kOhm with 2 ns edges
vsrc   src   0      pwl(0 0.4  1.02u 0.4  1.022u 1.6  3.02u 1.6  3.022u 0.4)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 lp in out       lazslew

* sampling switch and capacitor, open 1 us in each cycle
vctl   ctl   0      pwl(0 {vdd}  1u {vdd}  1.001u 0  2u 0  2.001u {vdd}  3u {vdd}  3.001u 0  4u 0  4.001u {vdd})
xsw    vdd 0 ctl out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 5u
wrdata acquire.txt v(src) v(ctl) v(out) v(hold) v(in)
.endc
