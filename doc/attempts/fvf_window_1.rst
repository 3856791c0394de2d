Follower window, attempt 1: X diodes twice as wide
==================================================

Change
   The X diodes M13 and M14 went from 1u to 2u at 0.5u, and the devices that mirror them (M15, M16,
   M23, M24) twice as wide too, so that every current ratio of the folds stays and X sits lower.
Result
   fvf.window_v at ss_hot rose from 0.038 to 0.112 V, against 0.25 V. The FVF margin at ff_cold
   on the schematic was 71.7 deg against 69.9 deg without the change.
Run
   ``signoff sim`` of fvf at ss_hot and ff_cold with --schematic on a scratch copy of the circuits
   of doc/attempts.rst section 5, attempt 6.
Outcome
   Not kept. The window stays far short of the target, and the change would need the core drawn,
   extracted and checked for latching again for a third of the way.
