Open-switch full-step overshoot, attempt 3: sink caps near 20 uA
================================================================

Change
   M39 and M40 at 4u/1u, so that the cross-coupled sinks pull near 20 uA.
Result
   The open-switch overshoot was 14.5 % at ff_cold and 12.1 % at ss_hot. Acquisition at ss_hot
   took 140.6 ns.
Run
   ``signoff sim`` of settle and acquire at ss_hot and ff_cold on a scratch copy of
   signoff/lazslew.toml whose lazslew_core is the extracted netlist of doc/attempts.rst section 5,
   attempt 6, with M39 and M40 widened.
Outcome
   Rejected. ss_hot moves further from the limit as ff_cold comes closer, and a stronger
   cross-coupled sink brings the folds nearer to the latched state of failure 10.
