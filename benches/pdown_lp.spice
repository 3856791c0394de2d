lazslew supply current in power-down, low-power mode

* ------------------------------------------------------------------------------
* pdown_lp.spice : pdown bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include pdown_body.spice
.param lp=1

.end
