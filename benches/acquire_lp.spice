lazslew acquisition in the SAR sequence, low-power mode

* ------------------------------------------------------------------------------
* acquire_lp.spice : acquire bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include acquire_body.spice
.param lp=1

.end
