lazslew supply current at rest

* ------------------------------------------------------------------------------
* iq.spice : iq bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include iq_body.spice

.end
