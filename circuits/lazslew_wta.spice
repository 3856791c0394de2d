* ------------------------------------------------------------------------------
* lazslew_wta.spice : winner-take-all input stage, two folded FVFs
* ------------------------------------------------------------------------------

.subckt lazslew_wta vdd vss inp inm nbias a b

* input pair
XM1   a   inp  s    s    sg13_hv_pmos  w=120u l=0.5u  ng=24
XM2   b   inm  s    s    sg13_hv_pmos  w=120u l=0.5u  ng=24

* followers
XM3   xp  inp  s    s    sg13_hv_pmos  w=48u  l=0.5u  ng=12
XM4   xm  inm  s    s    sg13_hv_pmos  w=48u  l=0.5u  ng=12

* shunts
XM5   s   gp   vdd  vdd  sg13_hv_pmos  w=40u  l=0.5u  ng=8
XM6   s   gm   vdd  vdd  sg13_hv_pmos  w=40u  l=0.5u  ng=8

* fold, inp side
XM13  xp  xp   vss  vss  sg13_hv_nmos  w=2u   l=1u    ng=1
XM15  fp  xp   vss  vss  sg13_hv_nmos  w=1u   l=1u    ng=1
XM17  fp  fp   vdd  vdd  sg13_hv_pmos  w=2u   l=1u    ng=1
XM19  gp  fp   vdd  vdd  sg13_hv_pmos  w=2u   l=1u    ng=1
XM21  gp  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1
XM23  gp  xm   vss  vss  sg13_hv_nmos  w=0.5u l=1u    ng=1
XM25  gp  vcl  vss  vdd  sg13_hv_pmos  w=2u   l=0.5u  ng=1
XC5   gp  vdd  cap_cmim  w=5.8u  l=5.8u

* fold, inm side
XM14  xm  xm   vss  vss  sg13_hv_nmos  w=2u   l=1u    ng=1
XM16  fm  xm   vss  vss  sg13_hv_nmos  w=1u   l=1u    ng=1
XM18  fm  fm   vdd  vdd  sg13_hv_pmos  w=2u   l=1u    ng=1
XM20  gm  fm   vdd  vdd  sg13_hv_pmos  w=2u   l=1u    ng=1
XM22  gm  nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1
XM24  gm  xp   vss  vss  sg13_hv_nmos  w=0.5u l=1u    ng=1
XM26  gm  vcl  vss  vdd  sg13_hv_pmos  w=2u   l=0.5u  ng=1
XC6   gm  vdd  cap_cmim  w=5.8u  l=5.8u

* clamp level, a quarter-size shunt replica
XM27  vr  vr   vdd  vdd  sg13_hv_pmos  w=10u  l=0.5u  ng=2
XM28  vcl vcl  vr   vdd  sg13_hv_pmos  w=2u   l=0.5u  ng=1
XM29  vcl nbias vss vss  sg13_hv_nmos  w=1u   l=4u    ng=1

* wire loads, estimated
XCW1  s   vss  cparasitic  c=20f
XCW2  xp  vss  cparasitic  c=5f
XCW3  xm  vss  cparasitic  c=5f
XCW4  fp  vss  cparasitic  c=5f
XCW5  fm  vss  cparasitic  c=5f
XCW6  gp  vss  cparasitic  c=5f
XCW7  gm  vss  cparasitic  c=5f
XCW8  vr  vss  cparasitic  c=3f
XCW9  vcl vss  cparasitic  c=3f

.ends lazslew_wta
