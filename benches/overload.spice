lazslew return from an input held beyond the rails

* ------------------------------------------------------------------------------
* overload.spice : input held at 0 V and at vdd for 2 us, then back in range
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* supplies and reference; the reference and the switch driver have supplies
* of their own, so vdd carries the buffer alone
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
iref   vref  ibias  5u
vdds   vdds  0      {vdd}

* source, 10 kOhm with 2 ns edges: from 1.6 V to 0 V, held 2 us, back to 1.6 V;
* then to vdd, held 2 us, back to 0.4 V, so that each return crosses the range
vsrc   src   0      pwl(0 1.6  0.2u 1.6  0.202u 0  2.2u 0  2.202u 1.6  3.2u 1.6  3.202u {vdd}  5.2u {vdd}  5.202u 0.4)
rsrc   src   in     10k

xdut   vdd 0 ibias 0 0 in out        lazslew

* switch held closed
xsw    vdds 0 vdds out hold          sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* The step is at most 0.5 ns, not the settle bench's 0.2 ns, which halves the run;
* at tt the 0.2 ns step moved time_ns by 0.03 ns.
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 6.2u
wrdata overload.txt v(src) v(in) v(hold) i(vdd)
.endc

.end
