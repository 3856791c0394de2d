* ------------------------------------------------------------------------------
* lazslew_core.spice : WTA stage, CMFB load and output mirrors
* ------------------------------------------------------------------------------

.include lazslew_wta.spice
.include lazslew_load.spice
.include lazslew_mirror.spice

.subckt lazslew_core vdd vss inp inm out nbias

XWTA     vdd vss inp inm nbias a b  lazslew_wta
XLOAD    vss a b                    lazslew_load
XMIRROR  vdd vss a b out nbias          lazslew_mirror

.ends lazslew_core
