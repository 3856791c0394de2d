lazslew wake-up from power-down onto a held capacitor

* ------------------------------------------------------------------------------
* wake.spice : wake bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include wake_body.spice

.end
