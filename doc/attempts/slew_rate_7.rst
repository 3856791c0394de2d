Slew rate, attempt 7: more current in the cascode-level generator
=================================================================

Change
   The whole ncas generator of lazslew_mirror (the replicas of M9 and M12, their caps and the ncas
   diode) ran at four times its current, on attempt 5 of doc/attempts.rst section 1 with M12C at 44u,
   so that the cascode gate follows the branch current faster.
Result
   The slew at ss_hot rose to 55.0 V/us, still short of 60 V/us. The open-switch step then went
   into a limit cycle at ff_cold and did not settle.
Run
   ``signoff sim`` of the settle and acquire benches at ss_hot and ff_cold on a scratch copy of
   signoff/lazslew.toml whose schematic carries the change, the core simulated from its schematic.
Outcome
   Rejected, because the open-switch loop lost its stability at ff_cold.
