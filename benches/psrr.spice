lazslew supply rejection onto the sampling capacitor

* ------------------------------------------------------------------------------
* psrr.spice : AC from the buffer's vdd to the 4 pF, switch closed
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3

* The ripple is on the buffer's supply alone. The switch driver (and the
* transmission gate's PMOS body) and the reference have supplies of their own,
* so that no ripple reaches the output but through the buffer.
vdd    vdd   0      dc {vdd} ac 1
vref   vref  0      {vdd}
iref   vref  ibias  5u
vdds   vdds  0      {vdd}

* input held at 1.0 V behind 10 kOhm
vsrc   src   0      1.0
rsrc   src   in     10k

xdut   vdd 0 ibias 0 0 in out        lazslew

* switch held closed onto 4 pF
xsw    vdds 0 vdds out hold          sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* Rejection is 20 log of the vdd ripple over the ripple on the 4 pF, positive in
* dB. The operating point is printed first, so a wrong state shows.
.control
op
let out_v = v(out)
print out_v
ac dec 20 1k 100meg
let rejection = -db(v(hold))
meas ac db_1mhz  find rejection at=1meg
meas ac db_10khz find rejection at=10k
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc

.end
