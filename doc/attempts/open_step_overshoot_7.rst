Open-switch full-step overshoot, attempt 7: attempt 5 with an open-switch veto
==============================================================================

Change
   Attempt 5 with a third input to its NAND that tells the open switch from the closed one: a
   200 fF capacitor from out into a node held by a copy of M8, so that the pull-up can fire only
   when out moves faster than a closed switch allows.
Result
   acquire.open_overshoot_pct was 4.71 % at tt, 6.92 % at ss_cold, 2.65 % at ss_hot and 7.59 % at
   ff_cold, and acquire_lp gave 4.06, 6.26, 1.88 and 7.24 %, with the rising slew of the settle
   record unchanged (70.4 V/us at tt, 54.6 V/us at ss_hot). But the probe node relaxes slowly and
   couples into ncas: acquire_lp.open_time_ns reached 547 to 701 ns against 500 ns, settle_lp
   took 560 ns at ff_cold against 500 ns, settle took 223 ns at tt, and iq_lp rose to 43.30 uA.
   A reset of the probe node at rest brought the settling back but let the veto block the open
   case (13.9 % at ff_cold, 11.6 % at ss_cold), and earlier arming took the rising slew to
   50.9 V/us at tt and iq_lp to 44.46 uA.
Run
   ``signoff sim`` of acquire, acquire_lp, settle, settle_lp and iq_lp (``--samples 0``) at the
   lock's corners on a scratch copy of signoff/lazslew.toml whose lazslew_core is the extracted
   core of the seventh release with the devices added.
Outcome
   Rejected. The overshoot is met only by failing settling_lp and the open-switch settling of
   low-power mode.
