lazslew harmonic distortion on the sampling capacitor

* ------------------------------------------------------------------------------
* thd.spice : thd bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include thd_body.spice

.end
