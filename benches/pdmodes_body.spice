* ------------------------------------------------------------------------------
* pdmodes_body.spice : mode changes of pd, each followed by a wake-up
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* Steps start at 2 us and are half way across 15 ns later, where pd rises. The
* owner of ibias switches it with pd, and the switches stay closed.
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
vdds   vdds  0      {vdd}

* pd for 20 us in a rising step
vdd1   vdd1  0      {vdd}
vpd1   pd1   0      pwl(0 0  2.015u 0  2.02u {vdd}  22.015u {vdd}  22.02u 0)
iref1  vref  ibias1 pwl(0 5u  2.015u 5u  2.02u 0  22.015u 0  22.02u 5u)
vsrc1  src1  0      pwl(0 0.4  2u 0.4  2.002u 1.6)
rsrc1  src1  in1    10k
xdut1  vdd1 0 ibias1 pd1 lp in1 out1 lazslew
xsw1   vdds 0 vdds out1 hold1        sample_switch
xcs1   hold1 0      cap_cmim  w=51.6u  l=51.6u

* pd for 20 us in a falling step
vdd2   vdd2  0      {vdd}
vpd2   pd2   0      pwl(0 0  2.015u 0  2.02u {vdd}  22.015u {vdd}  22.02u 0)
iref2  vref  ibias2 pwl(0 5u  2.015u 5u  2.02u 0  22.015u 0  22.02u 5u)
vsrc2  src2  0      pwl(0 1.6  2u 1.6  2.002u 0.4)
rsrc2  src2  in2    10k
xdut2  vdd2 0 ibias2 pd2 lp in2 out2 lazslew
xsw2   vdds 0 vdds out2 hold2        sample_switch
xcs2   hold2 0      cap_cmim  w=51.6u  l=51.6u

* 100 ns pulse at rest, in = 1.0 V
vdd3   vdd3  0      {vdd}
vpd3   pd3   0      pwl(0 0  2u 0  2.005u {vdd}  2.1u {vdd}  2.105u 0)
iref3  vref  ibias3 pwl(0 5u  2u 5u  2.005u 0  2.1u 0  2.105u 5u)
vsrc3  src3  0      1.0
rsrc3  src3  in3    10k
xdut3  vdd3 0 ibias3 pd3 lp in3 out3 lazslew
xsw3   vdds 0 vdds out3 hold3        sample_switch
xcs3   hold3 0      cap_cmim  w=51.6u  l=51.6u

* 100 ns pulse in a rising step
vdd4   vdd4  0      {vdd}
vpd4   pd4   0      pwl(0 0  2.015u 0  2.02u {vdd}  2.115u {vdd}  2.12u 0)
iref4  vref  ibias4 pwl(0 5u  2.015u 5u  2.02u 0  2.115u 0  2.12u 5u)
vsrc4  src4  0      pwl(0 0.4  2u 0.4  2.002u 1.6)
rsrc4  src4  in4    10k
xdut4  vdd4 0 ibias4 pd4 lp in4 out4 lazslew
xsw4   vdds 0 vdds out4 hold4        sample_switch
xcs4   hold4 0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 32.6u 0 2u
wrdata pdmodes.txt v(pd1) v(hold1) i(vdd1) v(pd2) v(hold2) i(vdd2) v(pd3) v(hold3) i(vdd3) v(pd4) v(hold4) i(vdd4)
.endc
