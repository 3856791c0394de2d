* ------------------------------------------------------------------------------
* sample_switch.spice : transmission-gate sampling switch with its driver
* ------------------------------------------------------------------------------

.subckt sample_switch vdd vss ctl a b

* gate drivers
XM1  gate_p ctl    vss vss  sg13_hv_nmos  w=1u    l=0.45u  ng=1   ; drives only M6 and the M3/M4 input
XM2  gate_p ctl    vdd vdd  sg13_hv_pmos  w=2.5u  l=0.4u   ng=1   ; 2.5 times M1 for a trip point near vdd/2
XM3  gate_n gate_p vss vss  sg13_hv_nmos  w=2u    l=0.45u  ng=1   ; sub-ns edge on the M5 gate, so gate_n trails gate_p by a few hundred ps
XM4  gate_n gate_p vdd vdd  sg13_hv_pmos  w=5u    l=0.4u   ng=1   ; 2.5 times M3 for matched edges

* transmission gate
XM5  a      gate_n b   vss  sg13_hv_nmos  w=72u   l=0.45u  ng=8   ; carries most of the range, sized with M6 for 106 Ohm at 1.6 V and ss_hot
XM6  a      gate_p b   vdd  sg13_hv_pmos  w=24u   l=0.4u   ng=4   ; helps only above 1.2 V where M5 has least overdrive, kept small for charge injection

* wire loads, estimated
XCW1 gate_p vss  cparasitic  c=5f
XCW2 gate_n vss  cparasitic  c=8f

.ends sample_switch
