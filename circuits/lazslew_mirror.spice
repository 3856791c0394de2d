* ------------------------------------------------------------------------------
* lazslew_mirror.spice : output mirrors and compensation
* ------------------------------------------------------------------------------

.subckt lazslew_mirror vdd vss a b out

* sink side, driven from a
XM12  n12 a    vss  vss  sg13_hv_nmos  w=22u  l=1u    ng=4   ; 22 um2, mismatch divided by gm1 R of about 3.4 at the input
XM12C out ncas n12  vss  sg13_hv_nmos  w=22u  l=1u    ng=4   ; raises the output resistance for the DC gain that THD needs

* source side, driven from b through the PMOS mirror
XM9   n9  b    vss  vss  sg13_hv_nmos  w=22u  l=1u    ng=4
XM9C  d    ncas n9  vss  sg13_hv_nmos  w=22u  l=1u    ng=4   ; holds XM9 at the drain voltage of XM12
XM7   d    d   vdd  vdd  sg13_hv_pmos  w=20u  l=0.5u  ng=4   ; above 1 mA at VSG of 2.3 V; 0.5u keeps the pole at d far above f_u
XM8   out  d   vdd  vdd  sg13_hv_pmos  w=20u  l=0.5u  ng=4

* Cascode gate from a long PMOS with its gate at vss. This block has no bias
* port, and the cascodes need only a level, not an accurate current.
XM30  ncas vss  vdd vdd  sg13_hv_pmos  w=1u   l=25u   ng=1   ; about 3.4 uA at 3.3 V
XM31  ncas ncas vss vss  sg13_hv_nmos  w=1u   l=3u    ng=1   ; ncas near 1.06 V, 0.3 V of drain for XM9 and XM12

* compensation
XCC   out  vss cap_cmim  w=44.7u  l=44.7u                    ; 3 pF, open to closed f_u ratio of 2.25

* wire loads, estimated
XCW1  d    vss  cparasitic  c=10f
XCW2  out  vss  cparasitic  c=20f
XCW3  n9   vss  cparasitic  c=3f
XCW4  n12  vss  cparasitic  c=3f
XCW5  ncas vss  cparasitic  c=5f

.ends lazslew_mirror
