* ------------------------------------------------------------------------------
* lazslew_bias.spice : reference diode and filtered sink gate line
* ------------------------------------------------------------------------------

.subckt lazslew_bias vdd vss ibias nbias

* reference diode, 5 uA from the bench
XMB1  ibias ibias vss  vss  sg13_hv_nmos  w=4u  l=4u  ng=1

* gate line filter
XRB1  ibias nbias vss  rppd  w=1u  l=20u
XCB1  nbias vss  cap_cmim  w=26u  l=26u

* wire loads, estimated
XCW1  ibias vss  cparasitic  c=5f
XCW2  nbias vss  cparasitic  c=10f

.ends lazslew_bias
