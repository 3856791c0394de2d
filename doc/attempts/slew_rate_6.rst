Slew rate, attempt 6: larger series cap on the cascode level
============================================================

Change
   The series cap of the cascode-level replicas at nbias went from 4u/1u to 8u/1u, on attempt 5 of
   doc/attempts.rst section 1 with M12C at 44u, so that the cascode gate rises further with the
   branch current and M12C leaves triode earlier on the falling edge.
Result
   The slew at ss_hot rose from 51.6 to 55.2 V/us, still short of 60 V/us. The open-switch step
   then settled in 394 ns at ff_cold and the input kick reached 328 mV there, against 250 mV.
Run
   ``signoff sim`` of the settle and acquire benches at ss_hot and ff_cold on a scratch copy of
   signoff/lazslew.toml whose schematic carries the change, the core simulated from its schematic.
Outcome
   Rejected. The change bought 3.6 V/us and cost the input kick row and most of the open-switch
   margin at ff_cold.
