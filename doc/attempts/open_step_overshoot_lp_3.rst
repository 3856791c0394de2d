Open-switch full-step overshoot in low-power mode, attempt 3: half the current
===============================================================================

Change
   XMB8 went from 0.53u to 1.0u, so that every sink falls to about half with lp high.
Result
   acquire_lp.open_overshoot_pct was 10.5 % at ff_cold, and acquire_lp.time_ns 279.5 ns. The
   low-power sink of the bias block was 0.63 uA at ff_cold on the schematic, outside the
   0.675 to 0.825 uA of bias_sink_lp_current.
Run
   ``signoff sim`` of acquire_lp at ff_cold on a scratch copy of signoff/lazslew.toml, and
   ``signoff sim signoff/lazslew_bias.toml bias_sink --corner ff_cold --schematic``, each with
   lazslew_bias from its schematic.
Outcome
   Rejected. Half the current still leaves the row above 10 %, and two other rows are lost.
