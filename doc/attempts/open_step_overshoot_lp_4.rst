Open-switch full-step overshoot in low-power mode, attempt 4: the pull-up of attempt 5
======================================================================================

Change
   The armed comparator and switched pull-up on d of open_step_overshoot, attempt 5, with lp
   held high.
Result
   acquire_lp.open_overshoot_pct was 5.15 % at tt, 7.50 % at ss_cold, 2.85 % at ss_hot and 8.36 %
   at ff_cold on the seventh release, and 8.5 % at ss_cold and 9.6 % at ff_cold on the eighth,
   where acquire_lp took 303.0 ns at ff_cold. The same devices take the closed-switch slew of
   normal mode from 47.4 to 31.6 V/us (32.8 V/us on the eighth release).
Run
   ``signoff sim`` of acquire_lp (``--samples 0``) at the lock's corners on scratch copies of
   signoff/lazslew.toml whose lazslew_core is the extracted core of the seventh, then the eighth
   release with the devices added.
Outcome
   Rejected with open_step_overshoot, attempt 5, since the core is the same in both modes.
