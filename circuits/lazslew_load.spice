* ------------------------------------------------------------------------------
* lazslew_load.spice : load with local common-mode feedback
* ------------------------------------------------------------------------------

.subckt lazslew_load vss a b

XM10  a   c    vss  vss  sg13_hv_nmos  w=44u  l=2u    ng=4
XM11  b   c    vss  vss  sg13_hv_nmos  w=44u  l=2u    ng=4

* common-mode feedback resistors
XR1   a   c    vss  rppd  w=2u  l=114u
XR2   c   b    vss  rppd  w=2u  l=114u

* wire loads, estimated
XCW1  a   vss  cparasitic  c=10f
XCW2  b   vss  cparasitic  c=10f
XCW3  c   vss  cparasitic  c=5f

.ends lazslew_load
