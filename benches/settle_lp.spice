lazslew settling of a full-range step, switch closed, low-power mode

* ------------------------------------------------------------------------------
* settle_lp.spice : settle bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include settle_body.spice
.include settle_step.spice
.param lp=1

.param vdd=3.3
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3u
wrdata settle.txt v(src) v(hold) i(vdd)
.endc

.end
