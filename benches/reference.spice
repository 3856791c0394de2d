lazslew settling and supply current off the nominal reference

* ------------------------------------------------------------------------------
* reference.spice : settle stimulus at ibias = 4 uA, supply at rest at 6 uA
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.param ibias=4u
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* supplies and reference; the reference and the switch driver have supplies
* of their own, so vdd carries the buffer alone
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
iref   vref  ibias  {ibias}
vdds   vdds  0      {vdd}

* source of benches/settle.spice, 10 kOhm with 2 ns edges
vsrc   src   0      pwl(0 0.4  1u 0.4  1.002u 1.6  2u 1.6  2.002u 0.4)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 0 in out        lazslew

* switch held closed
xsw    vdds 0 vdds out hold          sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* The first run is the settle bench at 4 uA, measured by the settle post on
* reference.txt. The second runs at rest at 6 uA, in = 0.4 V before the step,
* and reads the supply from the transient, so that an operating point that
* failed into a transient one cannot pass unseen.
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3u
wrdata reference.txt v(src) v(hold) i(vdd)

alterparam ibias=6u
reset
tran 10n 1u
meas tran idd_rest avg i(vdd) from=0.5u to=1u
meas tran out_rest avg v(out) from=0.5u to=1u
let idd_ua = -1e6 * idd_rest
let out_v = out_rest
print idd_ua out_v
.endc

.end
