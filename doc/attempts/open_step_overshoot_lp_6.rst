Open-switch full-step overshoot in low-power mode, attempt 6: the veto of attempt 7
===================================================================================

Change
   Attempt 5 with the open-switch veto of open_step_overshoot, attempt 7, with lp held high.
Result
   acquire_lp.open_overshoot_pct was 4.06 % at tt, 6.26 % at ss_cold, 1.88 % at ss_hot and 7.24 %
   at ff_cold, but acquire_lp.open_time_ns reached 547 to 701 ns against 500 ns and settle_lp
   took 560 ns at ff_cold against 500 ns.
Run
   ``signoff sim`` of acquire_lp and settle_lp (``--samples 0``) at the lock's corners on a scratch
   copy of signoff/lazslew.toml whose lazslew_core is the extracted core of the seventh release
   with the devices added.
Outcome
   Rejected. The overshoot is met by failing settling_lp.
