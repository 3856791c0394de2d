* ------------------------------------------------------------------------------
* noise_body.spice : .noise at out, switch closed, source resistor noiseless
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0

* supplies and reference
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
iref   vref  ibias  5u

* source at mid-range; the 10 kOhm resistor carries no noise of its own
vsrc   src   0      dc 1.0 ac 1
rsrc   src   in     10k  noisy=0

xdut   vdd 0 ibias 0 lp in out       lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 50 1k 100meg
setplot noise1
let density_squared = onoise_spectrum^2
let total = sqrt(integ(density_squared))
let out_uvrms = 1e6 * total[length(total) - 1]
print out_uvrms
wrdata noise.txt onoise_spectrum
.endc
