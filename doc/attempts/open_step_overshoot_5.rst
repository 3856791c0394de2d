Open-switch full-step overshoot, attempt 5: armed comparator and a switched pull-up on d
========================================================================================

Change
   Sixteen devices beside the source mirror. An inverter on the level of b arms the path. A
   10u/1u copy of M7 (gate d) against a cascoded 0.5u/1u copy of M9 (gate b) fires it, and a
   NAND of the two switches a 64u/0.4u PMOS diode onto d through a pass device, so that d is
   pulled up to about its rest level once the current of M7 exceeds that of M9. Every device is
   off at rest.
Result
   acquire.open_overshoot_pct was 5.75 % at tt, 8.12 % at ss_cold, 3.55 % at ss_hot and 8.61 % at
   ff_cold (4.56 % at the ff_hot crossing), and acquire_lp gave 5.15, 7.50, 2.85 and 8.36 %. The
   pull-up also fires inside the closed-switch slew, where b falls from its boost in the same way:
   the rising slew of the settle record fell to 31.6 V/us at ss_hot (from 54.7), 44.8 V/us at tt
   and 57.3 V/us at ss_cold, so settle.slew_vus fell from 47.4 to 31.6 V/us, and settling at
   ss_hot took 192.4 ns against 176.2 ns. The same devices on the extracted core of the eighth
   release gave 10.8 % at ff_cold, 9.3 % at ss_cold, and 32.8 V/us of slew at ss_hot.
Run
   ``signoff sim`` of acquire, acquire_lp and settle (``--samples 0``) at the lock's corners and at
   the ff_hot crossing, on a scratch copy of signoff/lazslew.toml whose lazslew_core is the
   extracted core of the seventh release with the devices added; then acquire at ff_cold and
   ss_cold and settle at ss_hot on the extracted core of the eighth release with the same devices.
Outcome
   Rejected. The row is met on the seventh release only by trading away a third of the slew, and
   it is missed on the eighth. No comparator ratio or pull-up size in between (seven further sizes)
   gave both an overshoot under 10 % and a rising slew of 47.4 V/us at ss_hot.
