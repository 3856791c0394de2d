* ------------------------------------------------------------------------------
* lazslew_mirror.spice : output mirrors and compensation
* ------------------------------------------------------------------------------

.subckt lazslew_mirror vdd vss a b out nbias pdb

* sink side, driven from a
XM12  n12 a    vss  vss  sg13_hv_nmos  w=22u  l=1u    ng=4   ; 22 um2, mismatch divided by gm1 R of about 3.4 at the input
XM12C out ncas n12  vss  sg13_hv_nmos  w=88u  l=1u    ng=16  ; four times XM9C, so the falling step keeps its current down to out = 0.5 V at ss_hot

* source side, driven from b through the PMOS mirror
XM9   n9  b    vss  vss  sg13_hv_nmos  w=22u  l=1u    ng=4
XM9C  d    ncas n9  vss  sg13_hv_nmos  w=22u  l=1u    ng=4   ; holds XM9 at the drain voltage of XM12
XM7   d    d   vdd  vdd  sg13_hv_pmos  w=80u  l=1u    ng=16  ; 0.5 mA at VSG under 2 V at ss_hot; 1u for the output resistance that THD needs
XM8   out  d   vdd  vdd  sg13_hv_pmos  w=80u  l=1u    ng=16

* Cascode level that rises with the branch current. Small replicas of XM9 and
* XM12 add their current to 1.25 uA from nbias, each capped near 20 uA by a
* series sink, so ncas rests near 0.9 V (XM12C saturated with out at 0.4 V)
* and climbs to about 1.8 V on a full step, where XM9 and XM12 are in triode.
XM34  pr   nbias vss vss sg13_hv_nmos  w=1u   l=4u    ng=1   ; 1.25 uA rest share from the sink line
XM32  pr   b    q1  vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; replica of XM9 at 1/88 of its W/L
XM41  q1   nbias vss vss sg13_hv_nmos  w=4u   l=1u    ng=1   ; caps the replica at 16 times the nbias density, so ncas stays bounded
XM33  pr   a    q2  vss  sg13_hv_nmos  w=1u   l=4u    ng=1   ; replica of XM12
XM42  q2   nbias vss vss sg13_hv_nmos  w=4u   l=1u    ng=1   ; matches XM41
XM35  pr   pr   vdd vdd  sg13_hv_pmos  w=2u   l=1u    ng=1   ; turns the sum towards the ncas diode, 1:1
XM36  ncas pr   vdd vdd  sg13_hv_pmos  w=2u   l=1u    ng=1
XM31  ncas ncas vss vss  sg13_hv_nmos  w=1u   l=3u    ng=1   ; about 0.9 V at 1.5 uA, 0.3 V of drain for XM9 and XM12 at rest

* power-down: d at vdd turns XM7 and XM8 off, so out is high impedance
XM37  d    pdb  vdd vdd  sg13_hv_pmos  w=2u   l=0.5u  ng=1   ; twice the G pulls, as d carries the gates of XM7 and XM8

* compensation
XCC   out  vss cap_cmim  w=44.7u  l=56.6u                    ; 3.8 pF, 3 pF left 83 uVrms of output noise at ff, 3.0 V, 85 C

.ends lazslew_mirror
