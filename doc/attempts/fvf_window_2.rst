Follower window, attempt 2: X diodes four times as wide
=======================================================

Change
   As attempt 1, with M13, M14 and the devices that mirror them four times as wide.
Result
   fvf.window_v at ss_hot was 0.161 V. The FVF margin at ff_cold on the schematic fell to 53.8 deg,
   since the wider devices load the fold nodes.
Run
   ``signoff sim`` of fvf at ss_hot and ff_cold with --schematic on a scratch copy of the circuits
   of doc/attempts.rst section 5, attempt 6.
Outcome
   Rejected. The extracted core loses 18 to 22 deg more than the schematic on these nodes, so the
   FVF row would fail.
