lazslew output noise, 1 kHz to 100 MHz

* ------------------------------------------------------------------------------
* noise.spice : noise bench with lp low
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include noise_body.spice

.end
