lazslew loop gain and phase margin, switch closed and open, low-power mode

* ------------------------------------------------------------------------------
* loop_lp.spice : loop bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew_bias.spice
.include ../circuits/lazslew_core.spice
.include loop_body.spice
.param lp=1

.end
