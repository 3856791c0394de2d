lazslew wake-up after pd in a step and after a short pd pulse

* ------------------------------------------------------------------------------
* pdmodes.spice : pdmodes bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include pdmodes_body.spice

.end
