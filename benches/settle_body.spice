* ------------------------------------------------------------------------------
* settle_body.spice : buffer behind 10 kOhm onto 4 pF, switch closed
* ------------------------------------------------------------------------------

.include sample_switch.spice

* supplies and reference, lp low unless the including deck sets it after the include
.param lp=0
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
iref   vref  ibias  5u

* The including deck drives src with vsrc, after its include of this file.
* Ahead of it, vsrc renumbers the nodes and the waveforms move in their last
* bits. The resistor is noiseless, as in the noise row.
rsrc   src   in     10k  noisy=0

xdut   vdd 0 ibias 0 lp in out       lazslew

* switch held closed
xsw    vdd 0 vdd out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u
