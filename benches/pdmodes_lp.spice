lazslew wake-up after pd in a step and after a short pd pulse, low-power mode

* ------------------------------------------------------------------------------
* pdmodes_lp.spice : pdmodes bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include pdmodes_body.spice
.param lp=1

.end
