* ------------------------------------------------------------------------------
* lazslew_bias.spice : reference diode and sink gate line
* ------------------------------------------------------------------------------

.subckt lazslew_bias vdd vss ibias pd lp nbias

* reference diode
XMB1  ibias ibias vss  vss  sg13_hv_nmos  w=4u  l=4u  ng=1   ; 5 uA at about 0.9 V, 4u long like every sink it sets

* turn through a PMOS pair at a quarter of the reference
XMB2  pbias ibias vss  vss  sg13_hv_nmos  w=1u  l=4u  ng=1   ; 1.25 uA, so the bias line takes 2.5 uA of the supply
XMB3  pbias pbias vdd  vdd  sg13_hv_pmos  w=2u  l=4u  ng=1
XMB4  nbias pbias vdd  vdd  sg13_hv_pmos  w=2u  l=4u  ng=1

* sink gate line, kept off the reference pin
XMB5  nbias nbias vss  vss  sg13_hv_nmos  w=1u  l=4u  ng=1   ; drawn as a core sink, so each 1u/4u sink carries 1.25 uA

* Low-power mode: a second diode beside XMB5 takes about a third of the line.
* Every sink falls to about 0.65, the least share that holds thd_lp at ss_hot.
XMB8  nbias nbias nsw  vss  sg13_hv_nmos  w=0.53u l=4u ng=1  ; 0.8 uA in a 1u/4u sink
XMB9  nsw   lp    vss  vss  sg13_hv_nmos  w=2u  l=0.45u ng=1 ; 0.3 mV of drop moves the share by 0.2 %

* power-down: with the reference off, both pulls hold the lines at vss, so every
* sink of the core is off (pbias follows XMB3 to vdd and XMB4 is off too)
XMB6  ibias pd   vss  vss  sg13_hv_nmos  w=1u  l=0.5u ng=1   ; holds XMB1 and XMB2 off once the reference is off
XMB7  nbias pd   vss  vss  sg13_hv_nmos  w=1u  l=0.5u ng=1   ; every sink gate of the core hangs on nbias

.ends lazslew_bias
