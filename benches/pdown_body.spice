* ------------------------------------------------------------------------------
* pdown_body.spice : power-down entered from normal operation
* ------------------------------------------------------------------------------

.include sample_switch.spice

.param vdd=3.3
.param lp=0
.options abstol=1e-14 method=gear

* Each level has its own buffer and supply, so each current is read alone. The
* switches open 100 ns ahead of pd, as the ADC goes to sleep, and the owner of
* ibias switches it off with pd.
vref   vref  0      {vdd}
vlp    lp    0      {lp * vdd}
vdds   vdds  0      {vdd}
vpd    pd    0      pwl(0 0  1.9u 0  2u 0  2.005u {vdd}  12u {vdd}  1002u {vdd})
vctl   ctl   0      pwl(0 {vdd}  1.9u {vdd}  1.905u 0)

* in = 0.4 V
vdd1   vdd1  0      {vdd}
iref1  vref  ibias1 pwl(0 5u  2u 5u  2.005u 0)
vsrc1  src1  0      0.4
rsrc1  src1  in1    10k
xdut1  vdd1 0 ibias1 pd lp in1 out1  lazslew
xsw1   vdds 0 ctl out1 hold1         sample_switch
xcs1   hold1 0      cap_cmim  w=51.6u  l=51.6u

* in = 1.0 V
vdd2   vdd2  0      {vdd}
iref2  vref  ibias2 pwl(0 5u  2u 5u  2.005u 0)
vsrc2  src2  0      1.0
rsrc2  src2  in2    10k
xdut2  vdd2 0 ibias2 pd lp in2 out2  lazslew
xsw2   vdds 0 ctl out2 hold2         sample_switch
xcs2   hold2 0      cap_cmim  w=51.6u  l=51.6u

* in = 1.6 V
vdd3   vdd3  0      {vdd}
iref3  vref  ibias3 pwl(0 5u  2u 5u  2.005u 0)
vsrc3  src3  0      1.6
rsrc3  src3  in3    10k
xdut3  vdd3 0 ibias3 pd lp in3 out3  lazslew
xsw3   vdds 0 ctl out3 hold3         sample_switch
xcs3   hold3 0      cap_cmim  w=51.6u  l=51.6u

* Time points near entry: the corners of this pulse train, every 2 ns for the
* first 200 ns after pd rises (entry takes 40 to 65 ns at the corners), hold
* the simulator's step there at 2 ns or less, so that entry_ns is resolved to
* well under a ns, while the rest of the run keeps its coarse step.
vtick  tick  0      pulse(0 1 2u 2n 2n 2n 8n 25)
rtick  tick  0      1k

* Readings at rest before entry, and 10 us and 1 ms after pd rises, where
* the pd source has a corner of its own, so that a time point falls on each
.control
tran 10n 1.003m 0 5u
meas tran idd_run    find i(vdd2) at=1.9u
meas tran idd1_early find i(vdd1) at=12u
meas tran idd2_early find i(vdd2) at=12u
meas tran idd3_early find i(vdd3) at=12u
meas tran idd1_late  find i(vdd1) at=1.002m
meas tran idd2_late  find i(vdd2) at=1.002m
meas tran idd3_late  find i(vdd3) at=1.002m
meas tran out1_late  find v(out1) at=1.002m
meas tran out2_late  find v(out2) at=1.002m
meas tran out3_late  find v(out3) at=1.002m

let early = max(-idd1_early, -idd2_early)
let early = max(early, -idd3_early)
let late = max(-idd1_late, -idd2_late)
let late = max(late, -idd3_late)
let idd_ua = 1e6 * max(early, late)
let idd_10us_ua = 1e6 * early
let idd_1ms_ua = 1e6 * late
let run_ua = -1e6 * idd_run
let out_low_v = out1_late
let out_mid_v = out2_late
let out_high_v = out3_late

print idd_ua idd_10us_ua idd_1ms_ua run_ua out_low_v out_mid_v out_high_v

* entry: pd rising through half its swing to the supply falling under 1 uA for
* the last time, the slowest of the three levels. A failed meas keeps its old
* value, so each crossing starts beyond the record and a supply that never falls
* under 1 uA prints no entry time, while the currents above still stand.
let pd_half = v(pd) / v(vdds)
meas tran pd_rise when pd_half=0.5 rise=1
let off1 = 1
let off2 = 1
let off3 = 1
meas tran off1 when i(vdd1)=-1u rise=last
meas tran off2 when i(vdd2)=-1u rise=last
meas tran off3 when i(vdd3)=-1u rise=last
let off = max(off1, off2)
let off = max(off, off3)
if off < 1
  let entry_ns = 1e9 * (off - pd_rise)
  print entry_ns
else
  echo pdown: the supply stays above 1 uA after pd rises, so no entry time is printed
end
.endc
