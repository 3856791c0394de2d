* ------------------------------------------------------------------------------
* lazslew.spice : unity-gain buffer, top level
* ------------------------------------------------------------------------------

.include lazslew_bias.spice
.include lazslew_core.spice

.subckt lazslew vdd vss ibias pd lp in out

* pd high powers the buffer down; the owner of ibias switches it off with pd.
* lp high cuts every bias current of the core to 0.6.
XBIAS  vdd vss ibias pd lp nbias        lazslew_bias
XCORE  vdd vss in out out nbias pd      lazslew_core

.ends lazslew
