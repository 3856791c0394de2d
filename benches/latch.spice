lazslew release from the latched state of the folds

* ------------------------------------------------------------------------------
* latch.spice : operating point and transient from the latched state
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.options method=gear

vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
iref   vref  ibias  5u

vsrc   src   0      1.0
rsrc   src   in     10k

xdut   vdd 0 ibias 0 0 in out        lazslew

vdds   vdds  0      {vdd}
xsw    vdds 0 vdds out hold          sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

* Both gates low and S high is the second stable state of the folds, with both
* shunts on. The nodeset steers the operating point towards it and the .ic
* starts the transient there, so either finds it if it holds. The nets are
* named as extracted from the drawn core.
.nodeset v(xdut.xcore.xwta_gp)=0.3 v(xdut.xcore.xwta_gm)=0.3 v(xdut.xcore.xwta_s)=2.6
.ic      v(xdut.xcore.xwta_gp)=0.3 v(xdut.xcore.xwta_gm)=0.3 v(xdut.xcore.xwta_s)=2.6

.control
op
let op_ua = -1e6 * i(vdd)
tran 10n 20u
meas tran idd_end avg i(vdd) from=19u to=20u
let tran_ua = -1e6 * idd_end
let op_ua = op1.op_ua
let idd_ua = max(op_ua, tran_ua)
print idd_ua op_ua tran_ua
.endc

.end
