lazslew reset sequence of an MCU

* ------------------------------------------------------------------------------
* sequence.spice : supply ramp with pd high, reference, then pd falls
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3

* vdd ramps from 0 V over 10 us. The pd driver, the switch driver and the
* reference ramp with it on supplies of their own, so vdd carries the buffer alone.
vdd    vdd   0      pwl(0 0  10u {vdd})
vdrv   vdrv  0      pwl(0 0  10u {vdd})
vdds   vdds  0      pwl(0 0  10u {vdd})
vref   vref  0      pwl(0 0  10u {vdd})

* the 5 uA reference arrives 10 us after vdd is up
iref   vref  ibias  pwl(0 0  20u 0  20.1u 5u)

* pd is held high by an inverter on the ramping supply, and falls through it
* 10 us after the reference arrives, when its input rises with a 2 ns edge
vrst   rst   0      pwl(0 0  30u 0  30.002u {vdd})
xpdn   pd    rst    0    0     sg13_hv_nmos  w=1u    l=0.45u  ng=1
xpdp   pd    rst    vdrv vdrv  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1

vsrc   src   0      1.0
rsrc   src   in     10k

xdut   vdd 0 ibias pd 0 in out       lazslew

* switch held closed
xsw    vdds 0 vdds out hold          sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* The run starts from 0 V on every node, so no operating point can pick the
* state. The supply and the output are read 10 us after pd falls.
.control
tran 10n 40.5u 0 10n uic
meas tran idd_late avg i(vdd) from=40u to=40.5u
meas tran out_late avg v(out) from=40u to=40.5u
let idd_ua = -1e6 * idd_late
let out_v = out_late
print idd_ua out_v
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(vdd) v(pd) v(xdut.nbias) v(out) i(vdd)
.endc

.end
