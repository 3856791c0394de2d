lazslew supply current in power-down

* ------------------------------------------------------------------------------
* pdown.spice : pdown bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include pdown_body.spice

.end
