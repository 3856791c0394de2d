lazslew acquisition in the SAR sequence

* ------------------------------------------------------------------------------
* acquire.spice : acquire bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include acquire_body.spice

.end
