* ------------------------------------------------------------------------------
* lazslew_load.spice : NMOS load with local common-mode feedback
* ------------------------------------------------------------------------------

.subckt lazslew_load vss a b

* load pair, gates at the resistor midpoint c
XM10  a   c    vss  vss  sg13_hv_nmos  w=44u  l=2u    ng=4   ; 88 um2, so its mismatch reaches the input below 1 mV; the gate load sits on c only
XM11  b   c    vss  vss  sg13_hv_nmos  w=44u  l=2u    ng=4

* common-mode feedback resistors
XR1   a   c    vss  rppd  w=2u  l=114u                       ; 15 kOhm, gm9 R near 1.8 with the a and b pole kept above 30 MHz at ff_cold
XR2   c   b    vss  rppd  w=2u  l=114u

.ends lazslew_load
