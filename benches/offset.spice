lazslew input offset at mid-range in both modes

* ------------------------------------------------------------------------------
* offset.spice : out minus in at 1.0 V, one mismatch sample a run
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.param lp=0

* supplies and reference
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
iref   vref  ibias  5u

vsrc   src   0      1.0
rsrc   src   in     10k

xdut   vdd 0 ibias 0 lp in out       lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
op
let offset_mv = 1e3 * (v(out) - v(in))
print offset_mv

* low-power mode on the same mismatch sample
alterparam lp=1
reset
op
let lp_offset_mv = 1e3 * (v(out) - v(in))
let shift_mv = lp_offset_mv - op1.offset_mv
print lp_offset_mv shift_mv
.endc

.end
