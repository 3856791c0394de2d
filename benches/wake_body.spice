* ------------------------------------------------------------------------------
* wake_body.spice : pd falls with the output at the other end of the range
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* The switches stay closed, so the 4 pF and Cc hold the level from before pd
* rose while the source moves to the other end. 1.0 V starts from 1.6 V,
* because the falling slew is the slower one.
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
vdds   vdds  0      {vdd}
vpd    pd    0      pwl(0 0  2u 0  2.005u {vdd}  1002u {vdd}  1002.005u 0)

* one case, reference off while pd is high, 10 kOhm from src
.subckt wake_case vdd vref vdds pd lp src hold
iref   vref  ibias  pwl(0 5u  2u 5u  2.005u 0  1002u 0  1002.005u 5u)
rsrc   src   in     10k
xdut   vdd 0 ibias pd lp in out      lazslew
xsw    vdds 0 vdds out hold          sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u
.ends wake_case

* The sources stay outside wake_case with their levels written out. ngspice
* passes a subcircuit parameter of 0.4 on as 4.000000000000000e-01, which it
* reads one bit low, enough to move time_ns in its last printed digit.

* in = 0.4 V, held at 1.6 V
vdd1   vdd1  0      {vdd}
xcase1 vdd1 vref vdds pd lp src1 hold1 wake_case
vsrc1  src1  0      pwl(0 1.6  3u 1.6  3.002u 0.4)

* in = 1.0 V, held at 1.6 V
vdd2   vdd2  0      {vdd}
xcase2 vdd2 vref vdds pd lp src2 hold2 wake_case
vsrc2  src2  0      pwl(0 1.6  3u 1.6  3.002u 1.0)

* in = 1.6 V, held at 0.4 V
vdd3   vdd3  0      {vdd}
xcase3 vdd3 vref vdds pd lp src3 hold3 wake_case
vsrc3  src3  0      pwl(0 0.4  3u 0.4  3.002u 1.6)

* The step is held to 2 us in power-down. With lp high at ss_cold a 5 us step
* let the timestep collapse in the plateau, about 636 us into the record.
.control
set wr_singlescale
set wr_vecnames
tran 1n 1012.6u 0 2u
wrdata wake.txt v(pd) v(hold1) v(hold2) v(hold3) i(vdd1) i(vdd2) i(vdd3)
.endc
