lazslew wake-up from power-down onto a held capacitor

* ------------------------------------------------------------------------------
* wake.spice : pd falls with the output at the other end of the range
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* The switches stay closed, so the 4 pF and Cc hold the level from before pd
* rose while the source moves to the other end. 1.0 V starts from 1.6 V,
* because the falling slew is the slower one.
vref   vref  0      {vdd}
vdds   vdds  0      {vdd}
vpd    pd    0      pwl(0 0  2u 0  2.005u {vdd}  1002u {vdd}  1002.005u 0)

* in = 0.4 V, held at 1.6 V
vdd1   vdd1  0      {vdd}
iref1  vref  ibias1 pwl(0 5u  2u 5u  2.005u 0  1002u 0  1002.005u 5u)
vsrc1  src1  0      pwl(0 1.6  3u 1.6  3.002u 0.4)
rsrc1  src1  in1    10k
xdut1  vdd1 0 ibias1 pd in1 out1     lazslew
xsw1   vdds 0 vdds out1 hold1        sample_switch
xcs1   hold1 0      cap_cmim  w=51.6u  l=51.6u

* in = 1.0 V, held at 1.6 V
vdd2   vdd2  0      {vdd}
iref2  vref  ibias2 pwl(0 5u  2u 5u  2.005u 0  1002u 0  1002.005u 5u)
vsrc2  src2  0      pwl(0 1.6  3u 1.6  3.002u 1.0)
rsrc2  src2  in2    10k
xdut2  vdd2 0 ibias2 pd in2 out2     lazslew
xsw2   vdds 0 vdds out2 hold2        sample_switch
xcs2   hold2 0      cap_cmim  w=51.6u  l=51.6u

* in = 1.6 V, held at 0.4 V
vdd3   vdd3  0      {vdd}
iref3  vref  ibias3 pwl(0 5u  2u 5u  2.005u 0  1002u 0  1002.005u 5u)
vsrc3  src3  0      pwl(0 0.4  3u 0.4  3.002u 1.6)
rsrc3  src3  in3    10k
xdut3  vdd3 0 ibias3 pd in3 out3     lazslew
xsw3   vdds 0 vdds out3 hold3        sample_switch
xcs3   hold3 0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
tran 1n 1012.6u 0 5u
wrdata wake.txt v(pd) v(hold1) v(hold2) v(hold3) i(vdd1) i(vdd2) i(vdd3)
.endc

.end
