Open-switch full-step overshoot in low-power mode, attempt 1: released share
=============================================================================

Change
   None. XMB8 at 0.53u beside XMB5 at 1u keeps about 0.65 of every sink current with lp high.
Result
   acquire_lp.open_overshoot_pct was 13.3 % at ff_cold. thd_lp was -70.36 dBc at ss_hot.
Run
   ``signoff sim signoff/lazslew.toml acquire_lp --corner ff_cold`` and ``signoff sim
   signoff/lazslew.toml thd_lp --corner ss_hot``, extracted core and bias.
Outcome
   Kept. The share is the least that holds thd_lp at ss_hot.
