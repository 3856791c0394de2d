lazslew small step overshoot, low-power mode

* ------------------------------------------------------------------------------
* step_lp.spice : step bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include step_body.spice
.param lp=1

.end
