lazslew output noise, 1 kHz to 100 MHz, low-power mode

* ------------------------------------------------------------------------------
* noise_lp.spice : noise bench with lp held high
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include noise_body.spice
.param lp=1

.end
