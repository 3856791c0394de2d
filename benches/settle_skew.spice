lazslew settling with a skewed input pair

* ------------------------------------------------------------------------------
* settle_skew.spice : full-range steps with 12 mV on M1, both signs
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

xdut   vdd 0 ibias in out            lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* The threshold shift is set on M1 by name, so it reaches the schematic only.
.control
set wr_singlescale
set wr_vecnames
alter @n.xdut.xcore.xwta.xm1.nsg13_hv_pmos[delvto] = 0.012
tran 0.2n 3u
wrdata skew_plus.txt v(src) v(hold)
alter @n.xdut.xcore.xwta.xm1.nsg13_hv_pmos[delvto] = -0.012
tran 0.2n 3u
wrdata skew_minus.txt v(src) v(hold)
.endc

.end
