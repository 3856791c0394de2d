lazslew supply current at rest, low-power mode

* ------------------------------------------------------------------------------
* iq_lp.spice : iq bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include iq_body.spice
.param lp=1

.end
