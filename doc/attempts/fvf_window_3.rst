Follower window, attempt 3: X diodes eight times as wide
========================================================

Change
   As attempt 1, with M13, M14 and the devices that mirror them eight times as wide.
Result
   fvf.window_v at ss_hot was 0.198 V, still short of 0.25 V. The FVF margin at ff_cold on the
   schematic was 51.5 deg.
Run
   ``signoff sim`` of fvf at ss_hot and ff_cold with --schematic on a scratch copy of the circuits
   of doc/attempts.rst section 5, attempt 6.
Outcome
   Rejected. The window is out of reach by the width of the X diodes, and the margin is lost.
