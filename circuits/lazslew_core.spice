* ------------------------------------------------------------------------------
* lazslew_core.spice : WTA stage, CMFB load and output mirrors
* ------------------------------------------------------------------------------

.include lazslew_wta.spice
.include lazslew_load.spice
.include lazslew_mirror.spice

.subckt lazslew_core vdd vss inp inm out nbias pd

XWTA     vdd vss inp inm nbias pdb a b  lazslew_wta
XLOAD    vss a b                        lazslew_load
XMIRROR  vdd vss a b out nbias pdb      lazslew_mirror

* pd inverted for the PMOS pull-ups of G, vcl and d, which only a low gate turns fully on
XMI1  pdb pd  vdd  vdd  sg13_hv_pmos  w=1u   l=0.5u  ng=1   ; four small pull-up gates, about 10 fF, in a few ns
XMI2  pdb pd  vss  vss  sg13_hv_nmos  w=1u   l=0.5u  ng=1   ; no static current with pd at either rail

.ends lazslew_core
