* lazslew_core, flat, with a stray device on the inm sink gate line

.subckt lazslew_bias vdd vss ibias nbias
X0 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1
X1 pbias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
X2 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
X3 nbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
X4 nbias nbias vss vss sg13_hv_nmos w=2u l=4u ng=1
.ends lazslew_bias

.subckt lazslew_core vdd vss inp inm out nbias
* input array, M1 and M2 in four pieces each, the extractor swaps some drains and sources
X0 s s s s sg13_hv_pmos w=5u l=0.5u ng=1 pre_layout=0
X1 a inp s s sg13_hv_pmos w=12u l=0.4u ng=3 as=8.5p ad=7.6p pre_layout=0
X2 b inm s s sg13_hv_pmos w=12u l=0.4u ng=3 pre_layout=0
X3 xp inp s s sg13_hv_pmos w=9.6u l=0.4u ng=3 pre_layout=0
X4 s inm b s sg13_hv_pmos w=12u l=0.4u ng=3 pre_layout=0
X5 s inp a s sg13_hv_pmos w = 12u l = 0.4u ng = 3 pre_layout=0
X6 xm inm s s sg13_hv_pmos w=9.6u l=0.4u ng=3 pre_layout=0
X7 a inp s s sg13_hv_pmos
+ w=12u l=0.4u ng=3 pre_layout=0
X8 b inm s s sg13_hv_pmos w=12u l=0.4u ng=3 pre_layout=0
X9 xm inm s s sg13_hv_pmos w=9.6u l=0.4u ng=3 pre_layout=0
X10 s inp a s sg13_hv_pmos w=1.2e-05 l=4e-07 ng=3 pre_layout=0
X11 s inm b s sg13_hv_pmos w=12u l=0.4u ng=3 pre_layout=0
X12 xp inp s s sg13_hv_pmos w=9.6u l=0.4u ng=3 pre_layout=0
X13 s s s s sg13_hv_pmos w=5u l=0.5u ng=1 pre_layout=0

* shunts, M5 in two pieces, M6 as one piece of two copies
X14 s gp vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0
X15 vdd gp s vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0
X16 s gm vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 m=2 pre_layout=0

* folds, level shifts and clamps, unlabelled nets under numbers
X17 xp yp vss vss sg13_hv_nmos w=2.1u l=0.5u ng=1 pre_layout=0
X18 101 yp vss vss sg13_hv_nmos w=1u l=0.5u ng=1 pre_layout=0
X19 101 101 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 pre_layout=0
X20 gp 101 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 pre_layout=0
X21 gp 104 vss vdd sg13_hv_pmos w=2u l=0.5u ng=1 pre_layout=0
X22 103 103 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2 pre_layout=0
X23 104 104 103 vdd sg13_hv_pmos w=2u l=0.5u ng=1 pre_layout=0
X24 xm ym vss vss sg13_hv_nmos w=2.1u l=0.5u ng=1 pre_layout=0
X25 102 ym vss vss sg13_hv_nmos w=1u l=0.5u ng=1 pre_layout=0
X26 102 102 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 pre_layout=0
X27 gm 102 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 pre_layout=0
X28 gm 104 vss vdd sg13_hv_pmos w=2u l=0.5u ng=1 pre_layout=0
X42 111 ym vss vss sg13_hv_nmos w=0.5u l=1u ng=1 pre_layout=0
X43 vss ym 111 vss sg13_hv_nmos w=0.5u l=1u ng=1 pre_layout=0
X44 112 yp vss vss sg13_hv_nmos w=1u l=1u ng=1 pre_layout=0
X45 yp xp vss rppd w=0.5u l=547u b=0
X46 ym xm vss rppd w=0.5u l=547u b=0
X47 113 ym vss vss sg13_hv_nmos w=0.5u l=1u ng=1 pre_layout=0

* load and output mirrors
X29 a c vss vss sg13_hv_nmos w=44u l=2u ng=4 pre_layout=0
X30 b c vss vss sg13_hv_nmos w=44u l=2u ng=4 pre_layout=0
X31 a c vss rppd w=2u l=114u b=0
X32 c b vss rppd w=2u l=114u b=0
X33 n12 a vss vss sg13_hv_nmos w=22u l=1u ng=4 pre_layout=0
X34 out ncas n12 vss sg13_hv_nmos w=22u l=1u ng=4 pre_layout=0
X35 n9 b vss vss sg13_hv_nmos w=22u l=1u ng=4 pre_layout=0
X36 d ncas n9 vss sg13_hv_nmos w=22u l=1u ng=4 pre_layout=0
X37 d d vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0
X38 out d vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0
X39 out vss cap_cmim w=44.7u l=44.7u
X40 gp vdd cap_cmim w=5.8u l=5.8u
X41 gm vdd cap_cmim w=5.8u l=5.8u

* wiring
Cw0 s vss 31.2f
Cw1 a vss 8.9f
Cw2 b vss 9.1f
Cw3 gp vss 4.4f
Cw4 gm vss 4.6f
Cw5 d vss 9.7f
.ends lazslew_core
