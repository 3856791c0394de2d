lazslew harmonic distortion on the sampling capacitor, low-power mode

* ------------------------------------------------------------------------------
* thd_lp.spice : thd bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include thd_body.spice
.param lp=1

.end
