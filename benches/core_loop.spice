lazslew_core loop gain and phase margin, switch open

* ------------------------------------------------------------------------------
* core_loop.spice : core alone, loop broken between out and inm
* ------------------------------------------------------------------------------

.include ../circuits/lazslew_core.spice
.include sample_switch.spice

.param vdd=3.3

* supplies and sink line from a kit diode
vdd    vdd   0      {vdd}
vref   vref  0      {vdd}
iref   vref  nbias  5u
xmb    nbias nbias 0 0  sg13_hv_nmos  w=4u  l=4u  ng=1

vsrc   src   0      1.0
rsrc   src   in     10k

xcore  vdd 0 in inm out nbias 0      lazslew_core

* injection in series with the feedback; inm is a gate, so the break is not loaded
vinj   inm   out    dc 0 ac 1

* switch held open, capacitor behind it
xsw    vdd 0 0 out hold              sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u

.control
ac dec 40 1k 1g
let loop = -v(out) / v(inm)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac fu_open when loop_db=0
meas ac phase_open find loop_deg when loop_db=0
let pm_open_deg = 180 + phase_open
print pm_open_deg
.endc

.end
