Open-switch full-step overshoot in low-power mode, attempt 5: the comparator of attempt 6
========================================================================================

Change
   The current comparator with an offset sink of open_step_overshoot, attempt 6, with lp held high.
Result
   acquire_lp.open_overshoot_pct was 10.9 % at ss_cold and 9.8 % at ff_cold on the seventh
   release, against 11.65 and 13.27 % without it.
Run
   ``signoff sim`` of acquire_lp at ss_cold and ff_cold (``--samples 0``) on a scratch copy of
   signoff/lazslew.toml whose lazslew_core is the extracted core of the seventh release with the
   devices added.
Outcome
   Rejected. The row is still missed at ss_cold, and normal mode misses at ss_cold and ff_cold.
