lazslew loop gain and phase margin, switch closed and open

* ------------------------------------------------------------------------------
* loop.spice : loop bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew_bias.spice
.include ../circuits/lazslew_core.spice
.include loop_body.spice

.end
