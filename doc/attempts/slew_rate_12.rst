Slew rate, attempt 12: series caps of the cascode level at 8u/1u on the eighth release
======================================================================================

Change
   M41 and M42, which cap the replicas of M9 and M12 in the ncas generator, went from 4u/1u to
   8u/1u in the extracted core of the eighth release, so that ncas climbs higher on a full step.
Result
   settle.slew_vus at ss_hot rose from 48.3 to 50.7 V/us, against 60 V/us. The open-switch
   overshoot at ff_cold rose from 25.7 to 38.6 %.
Run
   ``signoff sim`` of settle at ss_hot and acquire at ff_cold (``--samples 0``) on a scratch copy
   of signoff/lazslew.toml whose lazslew_core is the extracted core of the eighth release with the
   two devices widened, lazslew_bias extracted.
Outcome
   Rejected. The stronger sink drive keeps the source mirror on for longer at the end of an
   open-switch step, as in attempt 6, and the slew row is still missed.
