Slew rate, attempt 13: four times the current of the cascode-level generator on the eighth release
==================================================================================================

Change
   Every device of the ncas generator (M31, M32 to M36, M41 and M42) was four times as wide in the
   extracted core of the eighth release, so that ncas follows the branch current faster.
Result
   settle.slew_vus at ss_hot was 61.7 V/us, which meets 60 V/us, and settling there took 165.9 ns.
   The open-switch overshoot at ff_cold rose from 25.7 to 46.5 %, acquisition there took 174.0 ns
   against 137.2 ns, and the supply at rest rose from 69.2 to 79.3 uA at tt, and from 42.8 to
   49.3 uA at tt in low-power mode, which misses supply_current_lp (45 uA).
Run
   ``signoff sim`` of settle at ss_hot, acquire at ff_cold and iq and iq_lp at tt
   (``--samples 0``) on a scratch copy of signoff/lazslew.toml whose lazslew_core is the extracted
   core of the eighth release with the generator widened, lazslew_bias extracted.
Outcome
   Rejected. The slew row is met only by nearly doubling the open-switch overshoot, whose source
   mirror turns off late (doc/attempts.rst section 6), and at a supply current that low-power mode
   cannot carry.
