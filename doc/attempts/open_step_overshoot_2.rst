Open-switch full-step overshoot, attempt 2: stronger pull on the idle G
=======================================================================

Change
   The cross-coupled sink caps M39 and M40 went from 2u/1u to 3u/1u, so that they pull near 15 uA
   instead of 10 uA, on the FVF repair of doc/attempts.rst section 5, attempt 6. The idle G then
   falls faster once the output passes its target and the other FVF must take S over.
Result
   The open-switch overshoot at ff_cold fell from 21.0 to 17.1 %, and rose from 10.2 to 11.3 % at
   ss_hot. tt reads 11.8 %. The closed-switch overshoot at ff_cold fell from 9.7 to 7.9 %.
Run
   ``signoff sim`` of settle, acquire and iq at tt, ss_hot and ff_cold on a scratch copy of
   signoff/lazslew.toml whose lazslew_core is the extracted netlist with M39 and M40 widened.
Outcome
   Kept, since it helps the closed-switch row, the settling and the slew rate, but the row is still
   missed at every corner that was run.
