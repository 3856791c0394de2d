* ------------------------------------------------------------------------------
* loop_body.spice : loop broken between out and inm
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0
.param closed=1

* five times the default count of Newton steps for the operating point: with the switch open,
* the op of a core drawn with a small Cc failed at ff_cold under the default count (failure 47)
.options itl1=500

* supplies and reference
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
iref   vref  ibias  5u

vsrc   src   0      1.0
rsrc   src   in     10k

xbias  vdd 0 ibias 0 lp nbias        lazslew_bias
xcore  vdd 0 in inm out nbias 0      lazslew_core

* injection in series with the feedback; inm is a gate, so the break is not loaded
vinj   inm   out    dc 0 ac 1

* switch and capacitor
vctl   ctl   0      {closed * vdd}
xsw    vdd 0 ctl out hold            sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let loop = -v(out) / v(inm)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac fu_closed when loop_db=0
meas ac phase_closed find loop_deg when loop_db=0
let pm_closed_deg = 180 + phase_closed
print pm_closed_deg
wrdata loop_closed.txt loop_db loop_deg

alterparam closed=0
reset
ac dec 40 1k 1g
let loop = -v(out) / v(inm)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac fu_open when loop_db=0
meas ac phase_open find loop_deg when loop_db=0
let pm_open_deg = 180 + phase_open
print pm_open_deg
wrdata loop_open.txt loop_db loop_deg
.endc
