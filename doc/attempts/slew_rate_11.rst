Slew rate, attempt 11: M12C twice as wide on the eighth release
===============================================================

Change
   Every finger of M12C was repeated in the extracted core of the eighth release (176u in all),
   so that the falling edge keeps more of its current once M12 and M12C enter triode near 0.7 V.
Result
   settle.slew_vus at ss_hot fell from 48.3 to 43.9 V/us, against 60 V/us. The open-switch
   overshoot at ff_cold fell from 25.7 to 20.0 %.
Run
   ``signoff sim`` of settle at ss_hot and acquire at ff_cold (``--samples 0``) on a scratch copy
   of signoff/lazslew.toml whose lazslew_core is the extracted core of the eighth release with the
   fingers repeated, lazslew_bias extracted.
Outcome
   Rejected. The slew falls, since the wider cascode loads out and ncas.
