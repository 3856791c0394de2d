lazslew wake-up from power-down onto a held capacitor, low-power mode

* ------------------------------------------------------------------------------
* wake_lp.spice : wake bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include wake_body.spice
.param lp=1

.end
