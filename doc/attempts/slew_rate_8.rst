Slew rate, attempt 8: gate clamp with a 6u/1u series cap
========================================================

Change
   With the gate clamp at an eighth-size shunt copy (doc/attempts.rst section 2, attempt 7) in
   place, the series cap of the cascode-level replicas went from 4u/1u to 6u/1u.
Result
   The slew at ss_hot rose from 51.9 to 53.6 V/us, still short of 60 V/us. The input kick at
   ff_cold rose to 227 mV, close to its limit of 250 mV.
Run
   ``signoff sim`` of the settle and acquire benches at ss_hot and ff_cold on a scratch copy of
   signoff/lazslew.toml whose schematic carries the change, the core simulated from its schematic.
Outcome
   Not kept. 1.7 V/us is small against the loss of input-kick margin, and the trend of attempts 6
   to 8 shows that the cascode level alone cannot reach 60 V/us without failing the open-switch
   stability or the input kick at ff_cold.
