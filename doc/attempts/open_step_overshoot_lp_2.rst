Open-switch full-step overshoot in low-power mode, attempt 2: share of 0.57
============================================================================

Change
   XMB8 went from 0.53u to 0.75u, so that every sink falls to about 0.57 with lp high.
Result
   acquire_lp.open_overshoot_pct was 11.8 % at ff_cold, and acquire_lp.time_ns 223.9 ns.
   thd_lp misses at this share, since a share of about 0.6 gave -69.3 dBc at ss_hot.
Run
   ``signoff sim`` of acquire_lp at ff_cold on a scratch copy of signoff/lazslew.toml with
   lazslew_bias from its schematic and the extracted core.
Outcome
   Rejected. The row still misses, and thd_lp is lost.
