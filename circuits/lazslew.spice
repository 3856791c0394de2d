* ------------------------------------------------------------------------------
* lazslew.spice : unity-gain buffer, top level
* ------------------------------------------------------------------------------

.include lazslew_bias.spice
.include lazslew_core.spice

.subckt lazslew vdd vss ibias in out

XBIAS  vdd vss ibias nbias              lazslew_bias
XCORE  vdd vss in out out nbias         lazslew_core

.ends lazslew
