Open-switch full-step overshoot, attempt 4: idle shunt at 20 uA
===============================================================

Change
   The clamp reference M28 went from 2u to 1u, so that a clamped G lets its shunt carry about
   20 uA instead of 10 uA and the idle FVF starts nearer to its active level.
Result
   The open-switch overshoot was 22.3 % at ff_cold, 10.0 % at ss_hot and 11.9 % at tt. The
   supply at rest rose to 85.8 uA at tt, against the 90 uA of the supply_current row.
Run
   ``signoff sim`` of settle, acquire and iq at tt, ss_hot and ff_cold on a scratch copy of
   signoff/lazslew.toml whose lazslew_core is the extracted netlist of doc/attempts.rst section 5,
   attempt 6, with M28 narrowed.
Outcome
   Rejected. ff_cold is worse, and the supply row keeps no margin.
