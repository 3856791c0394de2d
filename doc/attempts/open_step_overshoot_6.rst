Open-switch full-step overshoot, attempt 6: current comparator with an offset sink
==================================================================================

Change
   A 10u/1u copy of M7 (gate d) against a cascoded 2.75u/1u copy of M9 (gate b) and a 1.25 uA sink
   from nbias, so that the comparator fires only once the current of M7 exceeds twice that of M9
   by the offset. One inverter drives the pull-up of attempt 5. Every device is off at rest.
Result
   acquire.open_overshoot_pct was 8.08 % at tt, 14.73 % at ss_cold, 6.98 % at ss_hot and 13.01 %
   at ff_cold. With the switch open, M9 stays in deep triode with its current set by M9C and
   ncas, so its current does not fall while b falls from 2.43 to 1.45 V at ff_cold, and the
   comparator sees the difference only about 0.35 ns before out crosses its target. In a closed
   switch slew at ss_hot the comparator also switched partly on.
Run
   ``signoff sim`` of acquire (``--samples 0``) at the lock's corners on a scratch copy of
   signoff/lazslew.toml whose lazslew_core is the extracted core of the seventh release with the
   devices added, and a hand run of the settle deck at ss_hot with the comparator node saved.
Outcome
   Rejected. It fires too late at the cold corners. An ideal 1 mA pull-up on d, stopped at the
   rest level, needs to turn on within about 0.2 ns of the crossing to reach 8 % at ff_cold (hand
   runs: 2.5, 5.4, 8.0 and 10.3 % for turn-on 0.16 ns before and 0.04, 0.24 and 0.44 ns after it).
