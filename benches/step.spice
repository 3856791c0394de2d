lazslew small step overshoot

* ------------------------------------------------------------------------------
* step.spice : step bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include step_body.spice

.end
