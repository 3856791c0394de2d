* ------------------------------------------------------------------------------
* lazslew_mirror.spice : output mirrors and compensation
* ------------------------------------------------------------------------------

.subckt lazslew_mirror vdd vss a b out

* sink side, driven from a
XM12  n12 a    vss  vss  sg13_hv_nmos  w=22u  l=1u    ng=4
XM12C out ncas n12  vss  sg13_hv_nmos  w=22u  l=1u    ng=4

* source side, driven from b through the PMOS mirror
XM9   n9  b    vss  vss  sg13_hv_nmos  w=22u  l=1u    ng=4
XM9C  d   ncas n9   vss  sg13_hv_nmos  w=22u  l=1u    ng=4
XM7   d   d    vdd  vdd  sg13_hv_pmos  w=20u  l=0.5u  ng=4
XM8   out d    vdd  vdd  sg13_hv_pmos  w=20u  l=0.5u  ng=4

* cascode gate
XM30  ncas vss vdd  vdd  sg13_hv_pmos  w=1u   l=25u   ng=1
XM31  ncas ncas vss vss  sg13_hv_nmos  w=1u   l=3u    ng=1

* compensation
XCC   out vss  cap_cmim  w=44.7u  l=44.7u

* wire loads, estimated
XCW1  d    vss  cparasitic  c=10f
XCW2  out  vss  cparasitic  c=20f
XCW3  n9   vss  cparasitic  c=3f
XCW4  n12  vss  cparasitic  c=3f
XCW5  ncas vss  cparasitic  c=5f

.ends lazslew_mirror
