lazslew_bias sink current of a 1u/4u kit NMOS on nbias in both modes

* ------------------------------------------------------------------------------
* bias_sink.spice : sink current set by the drawn bias block
* ------------------------------------------------------------------------------

.include ../circuits/lazslew_bias.spice

.param vdd=3.3
.param lp=0

* supply, reference from vdd, pd held low
vdd    vdd   0      {vdd}
iref   vdd   ibias  5u
vlp    lp    0      {lp * vdd}

xbias  vdd 0 ibias 0 lp nbias        lazslew_bias

* sink as the core draws it, drain held at 1.0 V
vsink  sink  0      1.0
xsink  sink nbias 0 0  sg13_hv_nmos  w=1u  l=4u  ng=1

.control
tran 10n 10u
meas tran sink_avg avg i(vsink) from=5u to=10u
let sink_ua = -1e6 * sink_avg
print sink_ua

* low-power mode
alterparam lp=1
reset
tran 10n 10u
meas tran lp_sink_avg avg i(vsink) from=5u to=10u
let lp_sink_ua = -1e6 * lp_sink_avg
print lp_sink_ua
.endc

.end
