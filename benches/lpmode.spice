lazslew mode change of lp in the SAR sequence

* ------------------------------------------------------------------------------
* lpmode.spice : lp toggled both ways between conversions
* ------------------------------------------------------------------------------

.include ../circuits/lazslew.spice
.include sample_switch.spice

.param vdd=3.3
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* supplies and reference
vref   vref  0      {vdd}
vdds   vdds  0      {vdd}

* one buffer with its own supply, switch and 4 pF, 10 kOhm from src
.subckt lpmode_case vdd vref vdds ctl lp src hold
iref   vref  ibias  5u
rsrc   src   in     10k
xdut   vdd 0 ibias 0 lp in out       lazslew
xsw    vdds 0 ctl out hold           sample_switch
xcs    hold  0      cap_cmim  w=51.6u  l=51.6u
.ends lpmode_case

* source, one 1.2 V step in each open phase, 2 ns edges
vsrc   src   0      pwl(0 0.4  1.02u 0.4  1.022u 1.6  3.02u 1.6  3.022u 0.4  5.02u 0.4  5.022u 1.6
+                       7.02u 1.6  7.022u 0.4  12.02u 0.4  12.022u 1.6  14.02u 1.6  14.022u 0.4
+                       16.02u 0.4  16.022u 1.6)

* switch open 1 us in each cycle, closed 4 us for each rest
vctl   ctl   0      pwl(0 {vdd}  1u {vdd}  1.001u 0  2u 0  2.001u {vdd}  3u {vdd}  3.001u 0  4u 0  4.001u {vdd}
+                       5u {vdd}  5.001u 0  6u 0  6.001u {vdd}  7u {vdd}  7.001u 0  8u 0  8.001u {vdd}
+                       12u {vdd}  12.001u 0  13u 0  13.001u {vdd}  14u {vdd}  14.001u 0  15u 0  15.001u {vdd}
+                       16u {vdd}  16.001u 0  17u 0  17.001u {vdd})

* lp changes 20 ns after the switch closes, while the output still slews onto the 4 pF, so the
* new bias must finish an acquisition that the old one began. A change in the open phase would
* add the rest of that phase to the time, and the buffer then drives only its own Cc.
vlp    lp    0      pwl(0 0  6.02u 0  6.022u {vdd}  15.02u {vdd}  15.022u 0)

* lp toggled, a rising step at the first change and a falling one at the second
vdd    vdd   0      {vdd}
xcase  vdd vref vdds ctl lp src hold                 lpmode_case

* same sequence held in each mode, for the supply at rest
vddn   vddn  0      {vdd}
xnormal vddn vref vdds ctl 0 src holdn               lpmode_case
vddl   vddl  0      {vdd}
xlow   vddl vref vdds ctl vdds src holdl             lpmode_case

.control
set wr_singlescale
set wr_vecnames
* 15 digits, so that points closer than the default 9 digits stay apart in time
set numdgt=15
* steps of at most 2 ns: the default maximum is the 0.2 ns print step, which forced 105000
* points through the 4 us rests; the slews and tails keep their own short steps
tran 0.2n 21u 0 2n
wrdata lpmode.txt v(src) v(ctl) v(lp) v(hold) i(vdd) i(vddn) i(vddl) v(holdn) v(holdl)
.endc

.end
