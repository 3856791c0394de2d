Design failures
===============

Each failure met while designing the buffer is listed with its symptom, cause, fix and the
run that showed it. "Hand run" means ngspice on a deck made from the bench with the kit's corner
libraries, outside signoff. Every figure is from the schematic unless its run names the extracted
core.

1. Input pair body effect
-------------------------

Symptom
   With the bulks of M1 to M4 at vdd, S sat 1.11 V above the input at tt, 1.0 V.
Cause
   The nwell at vdd puts 1.1 V of source-bulk bias on the pair and raises its threshold from
   0.65 V to 1.06 V. At in = 1.6 V on a 3.0 V supply the shunts would have no drain voltage left.
Fix
   The bulks of M1 to M4 go to S. VSG fell to 0.60 V.
Run
   Operating point at tt, in = 1.0 V, hand run of the first cut.

2. Output mirror without cascodes
---------------------------------

Symptom
   Systematic offset of 21 mV, one FVF shunt off at rest, and an estimated DC gain near 41 dB.
Cause
   M9 sat at 2.56 V of drain and M12 at 1.0 V, and the 0.5 um hv NMOS has 4.3 uS of output
   conductance at 15 uA.
Fix
   NMOS cascodes M9C and M12C hold both drains near 0.3 V. Their gate comes from a long PMOS into
   a diode inside lazslew_mirror. The offset fell to 2.9 mV.
Run
   Operating point at tt, hand run of the first cut.

3. FVF loop margin
------------------

Symptom
   fvf.pm_deg of 43.7 deg with both FVFs active.
Cause
   The fold mirrors at 2 um length put the pole of the PMOS diode near 60 MHz, three times the
   FVF crossover.
Fix
   The fold devices went to 1 um at the same W/L. The margin rose to 94 deg.
Run
   benches/fvf.py by hand at tt.

4. Noise and offset of the load
-------------------------------

Symptom
   Output noise of 85.7 uVrms at tt and 90.2 uVrms at ss_hot. Offset sigma of 5.9 mV, with one
   sample at 21.7 mV.
Cause
   The NMOS load M10 and M11 (11 um by 0.5 um) had the same gm as the pair and dominated the noise.
   The kit's hv NMOS mismatch, about 15 mV um read off the mismatch samples, gave 15 mV of
   threshold difference between M10 and M11 in the worst sample.
Fix
   M1 and M2 to 120 um (gm/Id near 20), M10 and M11 to 44 um by 2 um, M9 and M12 to 22 um by
   1 um. Noise fell to 54 to 65 uVrms and the offset sigma to 2.0 mV.
Run
   ``signoff run signoff/lazslew.toml``, before and after the resize.

5. THD at ss_hot
----------------

Symptom
   -68.2 dBc at ss_hot before the resize of failure 4, -66.6 dBc after it, mostly second harmonic.
Cause
   The loop gain at 50 kHz was near 38 dB at ss_hot (closed-switch f_u of 4 MHz). The WTA stage
   rectifies part of the error signal into common-mode current, and what the output stage does not
   reject appears as second harmonic in proportion to the error. The static transfer was not the
   cause: its curvature over 0.5 to 1.5 V is 15 uV.
Fix
   R1 and R2 from 10 to 15 kOhm, which raises gm9 R from 1.2 to 1.8. THD is -74.2 dBc at ss_hot.
   The open-switch margin at ff_cold fell from 65 to 50 deg, and 20 kOhm would have left 37 deg.
Run
   Hand runs of thd at ss_hot and tt and of loop at ss_hot and ff_cold, then ``signoff run``.

6. Output mirror length against the load
----------------------------------------

Symptom
   With M9 and M12 at 0.5 um against the 2 um load, the closed-switch f_u ran from 3.3 MHz at
   ss_hot to 13 MHz at ff_cold, and THD fell to -64 dBc at ss_hot.
Cause
   The current ratio of a mirror with unequal lengths moves with process and temperature.
Fix
   The 1 um mirror devices were kept.
Run
   Hand runs of thd and loop at ss_hot and ff_cold.

7. Post-script figure names
---------------------------

Symptom
   The figures printed by the settle, acquire and thd post scripts were not read.
Cause
   They were printed as ``settle.time_ns = ...``. A printed figure name carries no bench prefix, as
   the row's figure adds it.
Fix
   The post scripts print ``time_ns``, ``open_time_ns`` and ``thd_dbc``.
Run
   ``signoff sim`` of the ron bench in a scratch configuration.

8. Resistor in the bias line
----------------------------

Symptom
   The r3_cmc model warned that the voltage on its body exceeded vmax in every run.
Cause
   An rppd filter resistor in the sink gate line sat 0.9 V above its body terminal at vss.
Fix
   The filter was removed, and lazslew_bias turns the reference through a PMOS pair into its own
   diode at nbias.
Run
   Noise bench at tt, hand run.

9. Wire loads counted twice
---------------------------

Symptom
   Open-switch margin at ff_cold fell from 50.4 to 48.2 deg when wire loads were added to
   lazslew_wta.
Cause
   a and b already carried their estimated wire load in lazslew_load.
Fix
   The load on a and b stays in lazslew_load only. The margin is 49.0 deg.
Run
   ``signoff run signoff/lazslew.toml``.

10. Second stable state of the folds
------------------------------------

Symptom
   With the X diodes widened to 20 um (to lower X and widen the follower's window), the operating
   point at tt settled with both gates near 0.3 V, S at 2.59 V and 8.3 mA of supply current.
Cause
   The cross-coupled sinks were widened with the diodes and could then sink more than the 2 um PMOS
   push mirrors can deliver. Once both followers carry a large current, each gate is pulled down
   harder than it is pushed up, so both shunts stay on.
Fix
   The wide diodes were dropped. The cross-coupled sinks stay small enough to saturate below the
   push mirrors' reach. From a nodeset at the latched state the operating point returns to the
   normal one at all four corners, and the project row power_up starts the buffer from 0 V on a
   10 us supply ramp at every corner. The follower's window at in = 0.4 V stays narrow and is
   listed in signoff/pending.
Run
   Hand runs of the operating point at tt and at the four corners with the nodeset, then
   ``signoff sim signoff/lazslew.toml powerup`` at the four corners.

11. Planted fault out of date
-----------------------------

Symptom
   The faults check ended in ERROR: patch rejected its only hunk of tests/faults/wide_fold_sink.patch.
Cause
   The comments beside the fold devices of lazslew_wta.spice changed after the patch was made, so
   its context lines no longer matched.
Fix
   The patch was made again from the current file. Any edit within three lines of XM21 needs the
   same.
Run
   ``signoff run signoff/lazslew.toml``, then ``signoff run signoff/lazslew.toml --only faults``.

12. Open-switch limit cycle at ff_cold
--------------------------------------

Symptom
   With the cascode level from capped replicas, the acquire bench at ff_cold never settled: with
   the switch open the output swung between 1.08 V and 2.15 V with a period of about 40 ns.
Cause
   After an overshoot neither follower conducts until the other FVF has moved S, and its gate
   falls at little more than its fixed sink current. During that dead time the boosted branch
   drives 3 pF alone, and the gate charge that M1 and M3 take when they turn on kicks the input
   node, which the loop then follows. Four times more current in the ncas generator made it ring
   at tt as well.
Fix
   Smaller input devices (48u/0.4u and 19.2u/0.4u) take about a third of the gate charge, and 0.5 pF
   from S to vdd holds S through the hand-over. The open-switch settling at ff_cold fell to 138 ns.
Run
   ``signoff sim`` of acquire at ff_cold and tt on scratch copies of the configuration
   (doc/attempts.rst, section 1, attempts 6 and 7, and section 3).

13. Input kick at the closing of the switch
-------------------------------------------

Symptom
   The largest input kick on the acquire bench was not after a source step but 1 ns after the
   switch closed: v(in) fell 387 mV below a 1.6 V source at tt.
Cause
   Closing onto 4 pF that holds the other end of the range pulls the output by 0.66 V through
   charge sharing with Cc. M2 and M4 then pull S down faster than a shunt can follow, and S carries
   the input node with it through Cgs of M1 and M3.
Fix
   0.5 pF from S to vdd and the smaller input devices. The kick measure takes the largest
   excursion either way from the source level once v(in) has first reached it, so this edge is
   counted.
Run
   ``signoff sim`` of acquire at tt on scratch copies of the configuration (doc/attempts.rst,
   section 3).

14. Second harmonic under mismatch
----------------------------------

Symptom
   Three of 30 mismatch samples of the thd bench at tt missed -70 dBc, the worst at -66.8 dBc, while
   the nominal circuit reached -79.5 dBc.
Cause
   The failing samples carried a second harmonic near -67 dBc and little third, which points to an
   unbalanced hand-over between the two FVFs as the error changes sign. With the gate clamp at a
   quarter-size shunt copy, the idle shunt kept only 5 uA, and mismatch could starve it further.
Fix
   The clamp reference XM27 became an eighth of the shunt, so the idle shunt keeps about 10 uA. The
   worst sample reached -74.6 dBc, with none outside, and the supply current at tt rose to 70 uA.
Run
   ``signoff sim signoff/lazslew.toml thd --corner tt --schematic``, 30 samples.

15. Circuit fault on a drawn leaf
---------------------------------

Symptom
   The planted fault of the first release patched XM21 in lazslew_wta.spice, which is no longer
   simulated once lazslew_core runs from its extraction, so the fault could no longer move a row.
Cause
   Rows simulate the extracted core, and a patch on a drawn leaf's schematic reaches only LVS.
Fix
   The circuit fault moved to lazslew_bias, which is not drawn: the diode of the sink gate line is
   sized 0.5u instead of 2u, and supply_current fails (216 uA at ss_cold, 261 uA at tt on the
   schematic). The drawn core has its own layout fault, caught by LVS.
Run
   ``signoff sim`` of iq at tt and ss_cold on a scratch copy with the patch applied.


16. Output noise at a hot fast crossing
---------------------------------------

Symptom
   ``make crossings`` found 83.3 uVrms of output noise at ff, 3.0 V, 85 C on the extracted core,
   against 80, while the four corners of the lock stayed near 70 uVrms.
Cause
   The noise is integrated at the output up to 100 MHz, so it follows the closed-loop bandwidth
   and the temperature, and this crossing has the widest bandwidth of the hot ones. The smaller
   input devices and the stronger idle shunt had added about 5 uVrms everywhere.
Fix
   Cc went from 3 pF to 3.8 pF, which brought the crossing to 78.8 uVrms on the schematic and cost
   about 5 % of slew rate (doc/attempts.rst, section 1, attempt 10). XM27 at 7u with Cc at 3.5 pF also gave
   78.3 uVrms, but XM27 at 7u alone left the worst mismatch sample of the thd bench at -70.7 dBc.
Run
   ``make crossings``, then ``signoff sim`` of noise at that crossing on a scratch copy.

17. Larger Cc shorted the supplies
----------------------------------

Symptom
   After Cc went to 3.8 pF as a square (50.3 um), LVS of lazslew_core failed: vdd and vss shorted.
Cause
   The capacitors hang from one top edge in a row, and the wider Cc reached under the G capacitor
   C6, whose bottom plate is on vdd while that of Cc is on vss.
Fix
   Cc keeps its 44.7 um width and grows downwards to 56.6 um (the same 3.8 pF), in the schematic
   and in the size table of the layout script alike. DRC and LVS then passed.
Run
   ``signoff run signoff/lazslew_core.toml --only drc,lvs`` after ``make layout``.

18. Kick charge integrated from the wrong sample
------------------------------------------------

Symptom
   The test with a planted 210 mV triangular kick found 0.194 pC instead of 0.210 pC.
Cause
   The integral started at the first sample after the input node reached the source level, so the
   part of the kick between the interpolated crossing and that sample was lost.
Fix
   The integral starts at the interpolated crossing, and the test holds the charge to 2 %.
Run
   ``build/venv/bin/python -m pytest -q tests/test_post.py`` on tests/cases/sar_kick.txt.

19. Model records overwritten by the model's own run
----------------------------------------------------

Symptom
   The noise spectrum left in the model bench's run folder as the transistors' was the model's,
   with a flat 17 nV/rtHz to 50 MHz.
Cause
   The transistor and model runs of the buffer deck both wrote noise.txt and supply.txt. The fit
   had read the transistors' files before the model run, so the fitted figures were right, but the
   folder no longer showed what they came from.
Fix
   The buffer deck names its records after the view (noise_transistors.txt, noise_model.txt).
Run
   ``signoff sim signoff/lazslew.toml model --corner tt``.

20. Transconductance read from the sweep was high
-------------------------------------------------

Symptom
   The class AB fit on a known curve gave gm 2 % above the value that made it.
Cause
   The slope was read over +-10 mV about zero, where the class AB boost already adds about 2 %.
Fix
   gm comes from the ac run of the core, and the sweep gives only the current at balance.
Run
   ``build/venv/bin/python -m pytest -q tests/test_model_fit.py``.

21. Drive fit diverged for a high third pole
--------------------------------------------

Symptom
   The drive response returned NaN for a step when the third pole was put at 4 GHz.
Cause
   The output current followed its target by a forward Euler step of 0.1 ns, which is unstable for
   time constants below 0.05 ns.
Fix
   The current follows by the exact exponential of each step, which holds for any pole.
Run
   ``build/venv/bin/python -m pytest -q tests/test_model_fit.py``.

22. Model settled 22 % early at ff_cold
---------------------------------------

Symptom
   With the class AB limits moving with the level, the model met the agreement row at tt, ss_cold
   and ss_hot but settled in 91.9 ns at ff_cold against 117.8 ns on the transistors.
Cause
   The transistors' input node is pushed up by 87 mV through the 10 kOhm source while the output
   slews, and the buffer then overshoots by 160 mV. The model drew no input current, so its input
   stayed at the source level.
Fix
   The model charges the gates of the pair against S, taken as the lower input plus the drive,
   with both capacitances fitted to the input current of the block step. ff_cold then gave
   13.6 %. The attempts are in doc/attempts.rst section 4.
Run
   ``signoff sim signoff/lazslew.toml model --corner ff_cold``.

23. Model distortion 11 dB below the transistors
------------------------------------------------

Symptom
   The 16384-point record on the model fitted at tt gave -92.9 dBc of THD, against -82.0 dBc from
   the thd row on the transistors at the same corner.
Cause
   The model's small-signal gm did not move with the level. On the transistors it falls by 3.6 %
   from 0.45 V to 1.55 V on inm, and the error voltage that carries the load current then holds a
   second harmonic.
Fix
   gm follows the level as exp(gm_1 x + gm_2 x^2), fitted through the slopes at balance of the three
   class AB sweeps. The short record at tt then gave -82.0 dBc.
Run
   ``signoff sim signoff/lazslew.toml model --corner tt`` and the short check record of ``make fft``
   rerun by hand on the new parameters.

24. Latched-state nodeset on schematic names
--------------------------------------------

Symptom
   The latch bench on the extracted core ended without figures. ngspice warned "Nodeset on
   non-existent node - xdut.xcore.xwta.gp, ignored" for each of the three nodes, and signoff voided
   the run.
Cause
   The deck named the nodes by their schematic path. The extracted core is flat, with net names
   such as xwta_gp.
Fix
   The .nodeset and .ic lines name the labelled nets as extracted (xdut.xcore.xwta_gp, xwta_gm,
   xwta_s). The transient then starts from 5.27 mA of supply at ss_hot and returns to 71.8 uA.
Run
   ``signoff sim signoff/lazslew.toml latch --corner ss_hot``.

25. Power-down readings between time points
-------------------------------------------

Symptom
   In the first pdown deck the averages over 0.5 us at 10 us after entry failed with "out of
   interval", and the run gave no figure.
Cause
   The maximum time step was 0.5 us, so the reading window held no time point of its own once the
   circuit had come to rest.
Fix
   Each reading averages over 1 us and the maximum step is 0.1 us. At ss_cold the run then gave
   2.9 nA at 10 us and 32 pA at 1 ms on the schematic. Failure 26 replaced both readings.
Run
   ``signoff sim signoff/lazslew.toml pdown --corner ss_cold --schematic``.

26. Power-down benches slow on the extracted core
-------------------------------------------------

Symptom
   The first sign-off run with the power-down rows took 23 minutes. pdown took 310 to 465 s a
   corner and wake 167 to 207 s, against 38 s and 21 s on the schematic, and the vcl fault ran
   pdown once more at every corner.
Cause
   Both decks spent 1 ms in power-down at a maximum step of 0.1 us and 0.2 us, with the tight
   tolerances of the settle bench, and a time point of the extracted core costs several times one
   of the schematic.
Fix
   The pd source has a corner at each reading, so that a time point falls on it, and pdown reads
   the supply there with ngspice's default tolerances and a maximum step of 5 us (8.7 s at ss_cold,
   2.7 nA at 10 us). wake and pdmodes keep the tight tolerances with a maximum step of 5 us and
   2 us, and their step control still resolves the wake-up: at ss_hot the wake-up times came out
   as 313.1, 306.7 and 315.6 ns against 313.1, 306.7 and 315.7 ns before. The release run then
   took 7.5 minutes.
Run
   ``signoff run signoff/lazslew.toml``, then ``signoff sim signoff/lazslew.toml pdown --corner
   ss_cold``, ``wake --corner ss_hot`` and ``pdmodes --corner ss_hot`` on the extracted core, and
   ``signoff run signoff/lazslew.toml --release``.

27. Two drawings of the core at once
------------------------------------

Symptom
   In one CI run the faults check ended in ERROR. The build of no_vcl_pullup.patch stopped in the
   kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'".
Cause
   The kit's PCell library writes each preprocessed module to the temporary directory under a fixed
   name and removes it after loading. signoff builds the two layout faults at the same time, and one
   drawing removed the file that the other was loading.
Fix
   make layout gives klayout a temporary directory of its own under build/ (TMPDIR), so each copy of
   the project draws with its own files.
Run
   ``.ci/run`` on a clean clone.

28. FVF loops ring in the class AB state
----------------------------------------

Symptom
   With the fvf bench opened at 0.1 and 0.3 V of differential input, the least FVF margin on the
   extracted core of the fourth release was 10.8 deg at ff_cold (inp 0.7 V, inm 0.4 V) and 22.0
   deg at in = 1.0 V, against 93.7 deg in the balanced state that the bench measured before.
   Full-range steps overshot by 13.6 % with the switch closed at ff_cold.
Cause
   Once the winning G leaves its clamp, G is a high-impedance node and the loop gain is 45 to 48
   dB, so the loop crosses near 110 MHz. The poles of the fold nodes xp and fp sit close to that.
   The wiring of xp (28.8 fF, much of it beside inp and xm) and of fp (11.5 fF) on top of the 2u/1u
   fold devices cost 22 deg against the schematic, and the schematic itself had 32.6 deg.
Fix
   The fold devices (M13 to M20) went to 0.5u lengths at the same W/L, which raised both fold poles,
   and a 10 fF cap_cmim from each X node to its G (C7, C8) leads the fold at high frequency. The
   cross-coupled sink caps M39 and M40 went from 2u to 3u. The least margin over the fifteen states
   is 52.0 deg at ff_cold on the new extraction.
Run
   ``signoff sim signoff/lazslew.toml fvf --corner ff_cold`` on the extracted core before and after,
   with the intermediate steps on scratch copies of the extracted netlist (doc/attempts.rst, section 5).

29. Feed-forward from S to G slowed the step
--------------------------------------------

Symptom
   A 50 fF capacitor from S to each G gave 57 to 61 deg of FVF margin at ff_cold, but settling at
   ss_hot went from 180.5 to 215.4 ns and the slew rate from 44.7 to 41.2 V/us. A 50 fF capacitor
   from each X node to its G instead gave 53 to 55 deg and 202.7 ns.
Cause
   S swings by the full step. A capacitor from S drags the winning G up while it must fall, and the
   end of each step overshoots by twice as much into the slow tail of the main loop (22.5 against
   11.4 mV at ss_hot, 60 ns after the rising edge).
Fix
   The phase-lead capacitor was moved to the X node, which swings less and in the helping direction at the
   start of a step, and cut to 10 fF. The rest of the margin came from the shorter fold devices.
Run
   ``signoff sim`` of settle and acquire at ss_hot and ff_cold on scratch copies of
   signoff/lazslew.toml whose lazslew_core is the extracted netlist with the capacitors added.

30. Metal3 area on a short track
--------------------------------

Symptom
   After the fold devices were shortened, the kit's DRC reported M3.d (Metal3 area of 0.144 um2 or
   more) at (45.085, 26.7) um.
Cause
   The devices of the folds row moved left, and the one drop of b onto its C5 track then landed next
   to the b trunk, which left a Metal3 track only a few tens of nm long.
Fix
   layout/lazslew_core.py draws every track at least 0.5 um long.
Run
   ``signoff run signoff/lazslew_core.toml --only drc,lvs``.

31. Full-step overshoot with the switch open
--------------------------------------------

Symptom
   The full-range steps of the acquire bench overshoot by 14.8 % with the switch open at ff_cold on
   the fourth release, and by 17.1 % after the FVF repair, although the FVF loops now hold more
   than 52 deg in every state. The output passes the target by about 0.2 V and stays there for
   about 12 ns before it falls back.
Cause
   This is no ringing of the FVF. The fifth release put the cause in the late takeover of the idle
   FVF, whose G must fall from the clamp level before the sink current starts. The waveforms of
   the seventh release at ff_cold contradict that for most of the overshoot: out crosses 1.6 V at
   1045.9 ns sourcing about 675 uA into Cc, b is down at 0.08 V by 1048 ns, but the gate line d of
   M7 and M8 (160 um of 1 um PMOS gate, about 1 pF) has only risen from 2.28 to 2.78 V, since only
   M7's own falling current recharges it. 188 of the 209 mV build up in those 2.1 ns, and the flat
   top that the idle FVF leaves adds about 20 mV. An ideal clamp that held gp lower made the
   overshoot worse (25.3 %), and removing the cross-coupled sink at gp left it at 17.3 %.
Fix
   None found. The turn-off of d must start within about 0.2 ns of the crossing, and every path
   tried that fires so early also fires at the end of a closed-switch slew (doc/attempts.rst,
   section 6). The row open_step_overshoot stays in signoff/pending as out of reach with those
   records.
Run
   A transient of the acquire bench at ff_cold on the extracted core with S, both G, a, b, d, xp,
   xm and the supply current saved, and the runs of doc/attempts.rst, section 6.

32. Entry-time measure voided the power-down readings
-----------------------------------------------------

Symptom
   With the vcl pull-up left out (no_vcl_pullup.patch), the faults check passed only because the
   pdown run at ss_cold gave no value at all ("the measure off1, off2, off3 found nothing").
Cause
   The entry time looks for the last time the supply falls under 1 uA. Under the fault it never
   does, the measures fail, and the entry time that rests on them voided every figure of the run,
   the power-down current included.
Fix
   The currents are printed before the entry measures. Each crossing starts beyond the record, so a
   failed measure keeps that value, and the deck then prints no entry time and says why. The bench
   lists off1 to off3 under may_fail. The fault is now caught by its figure, 22.3 uA at ss_cold.
Run
   ``signoff run signoff/lazslew.toml --only faults`` and ``signoff sim signoff/lazslew.toml pdown
   --corner tt``.

33. Model agreement lost with the faster folds
----------------------------------------------

Symptom
   After the FVF repair the model_agreement row read 18.4 % at ss_cold, where the transistors now
   settle in 77.1 ns (123.6 ns in the fourth release) and the model in 91.4 ns.
Cause
   The transistors' class AB current now falls back within about 2 ns when the input returns to
   balance, while the model's fixed third pole still carried a third of it, so the model rang
   below its final value after the overshoot.
Fix
   The model's third pole quickens with the output current, and the slew limit of its drive rises
   with the class AB boost, both fitted to the drive step at the corner (doc/attempts.rst,
   section 4, attempt 9). The row reads 11.1 % at ss_cold and 10.6 % at ss_hot.
Run
   ``signoff sim signoff/lazslew.toml model`` at the four corners, then the release run.

34. Metal1 area of the gate heads in the bias block
---------------------------------------------------

Symptom
   The first drawing of lazslew_bias failed the kit's DRC on M1.d (Metal1 area of 0.09 um2 or
   more) at the gate heads of MB2, MB4, MB6 and MB7.
Cause
   A gate that joins neither its own drain nor vss ends in a lone Metal1 pad over the head contact,
   where the drop to its track starts. The pad was drawn 0.29 um square, just large enough to
   enclose the via, which gives 0.084 um2.
Fix
   layout/lazslew_bias.py draws the pad 0.31 um square (0.096 um2).
Run
   ``signoff run signoff/lazslew_bias.toml --only drc,lvs``.


35. The Cc fault no longer reached the drawn core
-------------------------------------------------

Symptom
   Once layout/lazslew_core.py took its sizes from the schematic, small_cc.patch edited only
   circuits/lazslew_mirror.spice. In a copy that kept its build, ``make layout`` found the GDS newer
   than its script and drew nothing, so the extraction kept the full Cc and the fault could not fail
   phase_margin_open.
Cause
   The rule for build/gds/lazslew_core.gds listed only the drawing script, not the decks it reads.
Fix
   The GDS rules of the core and of the bias block list their circuit decks and layout/schematic.py,
   the reader of their sizes.
Run
   ``make layout`` on a scratch copy with the patch applied, then the planted faults of
   ``signoff run signoff/lazslew.toml --release`` (3 of 3 caught).

36. Low-power THD at the planned share of the current
-----------------------------------------------------

Symptom
   With the second diode at two thirds of XMB5 (1.33u beside 2u), every sink fell to 0.6 and the
   supply at rest to 41.3 uA at tt, but thd_lp was -67.5 dBc at ss_hot against -70 dBc. settle_lp
   (397.4 ns) and acquire_lp (275.2 ns) were met.
Cause
   The estimate of -72 dBc scaled only the loop gain at 50 kHz with gm1 gm9 R. The harmonics of
   the class AB stage itself also grow as its quiescent current falls, so THD rises faster than the
   loop gain falls. With the bias line at 5 uA, XMB8 at 1.05u gave -70.3 dBc and 45.05 uA, so no
   width met both thd_lp and the 45 uA of supply_current_lp.
Fix
   The bias line runs at 1.25 uA (XMB2 and XMB5 at 1u), which takes 2.5 uA less from vdd in both
   modes, and the core keeps about 0.65 of its current in low-power mode with XMB8 at 0.53u. The
   core is unchanged, but the offset sigma over the 30 samples rose from 1.69 to 2.08 mV (4 mV
   row) after XMB2 and XMB5 were narrowed, in the release runs of the sixth and seventh releases.
Run
   ``signoff sim`` of thd_lp at ss_hot and iq_lp at tt on scratch copies of signoff/lazslew.toml
   with lazslew_bias from its schematic and the extracted core, XMB8 at 1.33, 1.1, 1.05, 1.0 and
   0.8u with the bias line at 5 uA, then 0.55, 0.48, 0.46 and 0.42u with it at 2.5 uA.

37. The extracted bias block gave a larger low-power sink
---------------------------------------------------------

Symptom
   With XMB8 at 0.49u the schematic gave a low-power sink of 0.817 uA at ff_cold, inside the
   0.825 uA of bias_sink_lp_current, but the extracted block gave 0.837 uA, and its normal sink
   1.285 uA against 1.254 uA.
Cause
   The extracted devices carry their drawn diffusion areas and perimeters, and XMB1 is two 2u parts
   where the schematic has one 4u device. The extracted line carried about 2.4 % more at every
   corner.
Fix
   XMB8 was set on the extracted block to 0.53u, which leaves 0.822 uA at ff_cold and gives
   -70.36 dBc for thd_lp at ss_hot.
Run
   ``signoff run signoff/lazslew_bias.toml`` and ``signoff sim signoff/lazslew.toml thd_lp
   --corner ss_hot``, each with XMB8 at 0.49, 0.55 and 0.53u.

38. Drawing the narrow low-power diode
--------------------------------------

Symptom
   layout/lazslew_bias.py stopped on XMB8, too narrow for two Metal2 stubs, and a first fix that
   dropped the drain from the gate head failed M2.b (0.195 um against 0.21 um) beside the source
   stub. Before that, at 1.33u, the two stubs of XMB8 had left from the middle of the part and
   shorted, and the larger block pushed the west edge of the top cell out by 5.3 um.
Cause
   XMB8 is the only part with both its source (nsw) and its drain off the supplies, and at 0.49u
   its source stub in the middle of the part sits 0.495 um from the head. The bias block was
   placed by its east edge.
Fix
   A diode too narrow for two stubs drops its drain from its gate head, which its drain bar joins,
   and the script checks the head-to-stub pitch against M2.b. XMB8 at 0.53u keeps 0.515 um. The
   bias block is placed by its west edge, so it grows into free space and the cell keeps its size.
   The nbias, pd and lp ports rise from named parts (MB5, MB7 and MB9), so that a fault moving a
   gate cannot move a riser onto another port.
Run
   ``make layout`` and ``signoff run signoff/lazslew_bias.toml`` and
   ``signoff run signoff/lazslew_top.toml``.

39. Wake-up record with lp high stopped in power-down
-----------------------------------------------------

Symptom
   In the first release run with the low-power rows, wake_lp at ss_cold gave no figure. ngspice
   stopped about 636 us into the record, in the power-down plateau, with "Timestep too small" on
   the branch of vdd3. The same deck run to 640 us only, and the other corners, finished.
Cause
   A numerical collapse of the time step in the long plateau, where every current is leakage. The
   deck let the step grow to 5 us there.
Fix
   benches/wake_body.spice holds the step to 2 us, in both modes. The circuit and the tolerances
   are unchanged. A run with rshunt of 1e12 Ohm also finished, and was not taken.
Run
   ngspice on the run deck of ``signoff run signoff/lazslew.toml --release`` (wake_lp, ss_cold) with
   the step at 5 us and at 2 us, then ``signoff sim signoff/lazslew.toml wake_lp --corner ss_cold``
   (348.4 ns, extracted core and bias).

40. Opening the winning sink line
---------------------------------

Symptom
   With a differential input, the probe on the X sink line of the winning side gave return ratios
   of -37 to -232 at 1 kHz, and margins near 420 deg.
Cause
   With that line cut, the cross-coupled sink of the other side (M23 from ym onto gp) closes a
   positive loop through the free gp and S, so the opened circuit has no stable operating point.
Fix
   The fvf bench opens the sink lines in the three balanced states only, where both lines carry
   their least current and the return ratio is positive, and it refuses a negative return ratio
   at its lowest frequency. The loop at S is still opened in all fifteen states.
Run
   Hand runs of the fvf decks on a scratch copy of the extracted core of the seventh release
   with the level shift edited in.

41. Fold rest current with the X sink's drain lowered
-----------------------------------------------------

Symptom
   With X a resistor drop below the sink gate line, the fold's rest current fell by 5 % at tt,
   and the follower current spread from -10 % at ff_cold to +7 % at ss_hot.
Cause
   M13 and M15 are 0.5u long, so their currents follow their drain voltages. M13 now sits 0.3 V
   lower on its drain than M15, and the ratio of the fold moves with it.
Fix
   M13 and M14 are 2.1u wide against 1u for M15 and M16, which restores the rest current at tt.
   The spread over the corners stays, and the supply at rest moves with it.
Run
   ``signoff sim`` of fvf and iq at the four corners on scratch copies of signoff/lazslew.toml
   with the edited extracted core.

42. Tail after a full step from the level shift
-----------------------------------------------

Symptom
   With the level shift, settle at ff_cold went from 110.2 to 141.6 ns and acquire there from 77.6
   to 100.4 ns, on a shift of 0.9 uA through 620 um of rppd.
Cause
   During a full step the X nodes swing, and the charge left on the bypass capacitor and on the
   resistor's own capacitance bleeds out through the resistor with a time constant near 45 ns.
   An ideal 0.28 V source in place of the resistor still gave 98 ns of acquisition, so part of the
   cost is the lower X level itself.
Fix
   The shift carries one sink unit (1.25 uA) through 432 um of rppd, so the resistance and its own
   capacitance are both about 30 % lower. The tail stays within the settling and acquisition rows
   at every corner (figures in the datasheet).
Run
   ``signoff sim`` of settle and acquire at ff_cold on scratch copies of the extracted core with
   the shift edited in, with the resistor, an ideal resistor and an ideal source.

43. Shift current from long and narrow devices
----------------------------------------------

Symptom
   A first cut set the shift current from 1u/16u NMOS units and a 3u/4u PMOS copy. The single 3u
   devices carried 0.849 and 0.985 uA where they should have matched. As three 1u fingers they
   matched (0.903 and 0.888 uA), but the 16u-long sinks were 50 um wide as drawn and each resistor
   was 620 um long.
Cause
   Narrow-width effects differ between a 3u device and three 1u units, and a quarter of a sink
   unit by length needs a long device and a large resistor for the same drop.
Fix
   Every device of the shift is a 1u/4u unit of the sink line or its PMOS counterpart, so the
   shift carries 1.25 uA and the resistors are 432 um long, drawn as twelve 36 um segments each.
   This costs about 1 uA of supply at rest in low-power mode, which supply_current_lp allows.
Run
   Operating points of the edited extracted core at tt, and ``signoff sim`` of iq_lp at tt and fvf
   at ff_cold, ff_hot and sf_hot on the drawn core.

44. Low-power distortion from the clamps at balance
---------------------------------------------------

Symptom
   thd_lp was -68.15 dBc at the fs_hot crossing, with the second harmonic at -70.8 dBc and the
   third at -71.5 dBc, and a 2 mV offset between inp and inm moved it by 2 dB.
Cause
   At balance both G nodes sat at the clamp level, each clamp carrying 0.6 uA. A conducting clamp
   loads the common mode of both FVF loops, which leaves them only 4 to 7 dB of loop gain there.
   The tail current of the pair (M1 and M2) then follows the input level through the channel
   length modulation of the shunts (2.7 %/V, counted twice since M9 and M12 follow the tail),
   which gives the second harmonic, and it expands with the rectified error (7.4 % at 20 mV),
   which gives the third. No device leaves its region.
Fix
   An NMOS diode pair from gp and gm to a common tail of one sink unit damps the difference of
   the two G nodes as the clamps did, but leaves their common mode to the FVF loops. The clamps
   are a quarter of their former width, so they stay nearly off at balance and still stop a
   losing G. thd_lp at the fs_hot crossing went to -73.2 dBc, and the supply at rest in low-power
   mode fell by 0.9 uA. The supply at rest now spreads more over the corners, since the follower
   current is set by the sinks at G and the fold ratio rather than by the clamp level.
Run
   Hand runs of the thd_lp deck at the fs_hot crossing on the extracted core with current probes
   added, an offset source in series with the inp gates, and open-loop sweeps with out held; then
   ``signoff sim`` of thd_lp, thd, fvf, settle, acquire and iq on the edited extracted core.

45. Sink line tracks under the resistor chains
----------------------------------------------

Symptom
   layout/lazslew_core.py stopped with "r1_9 touches ym on m2 near 72.5,19.78" once the sink
   lines had tracks at the bottom of the channel under the fold row.
Cause
   R1 joins its segments on Metal2 a micron above their top pads, at 20.3 um. A gate stub of M16
   falling to a track below that height crossed it.
Fix
   The lowest tracks of that channel carry only nets whose stubs lie outside the resistor array
   (gtail, yb, pd and pdb), and the sink lines take the two top tracks.
Run
   ``make layout`` and ``signoff run signoff/lazslew_core.toml --only drc,lvs``.

46. Open-switch overshoot rose with the level shift
---------------------------------------------------

Symptom
   On the extracted core of the eighth release the open-switch overshoot at ff_cold was 25.7 %
   against 17.4 % on the seventh, and 19.6 % at ss_cold against 15.8 %. With the switch open, out
   crossed 1.6 V at about 0.2 V/ns and rose 0.28 V in the next 2 ns, then another 33 mV over 17 ns.
Cause
   On the seventh release with the shift edited in, an ideal 0.28 V source in place of the
   resistor left the overshoot at 17.4 %, and an ideal resistor gave 19.1 %, so the cost lies in
   the resistor between each sink line and its X node and in its capacitance. The waveform at
   ff_cold shows two effects. The output gains 0.28 V in the 2 ns after the crossing, against
   0.19 V on the seventh release, while d rises as slowly as before (failure 31). And once the
   follower of the idle side turns off, its X node falls to 0.10 V but its sink line stays at
   0.57 V, since the shift current keeps flowing, so the fold keeps pushing gm up (above 2.9 V for
   15 ns) and the idle FVF takes S over later. Why the edge carries more current was not isolated.
Fix
   None kept. Larger bypass capacitors (180 fF) and smaller lead capacitors (10 fF) each gained
   about one point at ff_cold. The acquisition after the switch closes stays within its rows, and
   open_step_overshoot and its low-power row stand as out of reach (doc/attempts.rst, sections 6
   and 8).
Run
   ``signoff sim`` of acquire at the lock's corners on the extracted core of the eighth release,
   a hand run of the acquire deck at ff_cold with the inner nodes saved, and the runs of failure 42.

47. Loop bench without an operating point on a core with a small Cc
-------------------------------------------------------------------

Symptom
   The planted fault small_cc.patch was not caught: the loop bench gave no value at ff_cold,
   where ngspice printed "Transient op failed, timestep too small" for the open-switch half, so
   phase_margin_open errored instead of failing.
Cause
   With the switch open, the operating point of the drawn core with Cc at 0.38 pF did not converge
   within ngspice's default of 100 Newton steps. Dynamic and true gmin stepping failed (a singular
   matrix at a node of the R3 serpentine), source stepping failed, and the transient fallback
   could not start. The closed-switch half converged. Cc does not enter the operating point, so
   the new extraction moved the start of the iteration, not the circuit's solution.
Fix
   loop_body.spice sets itl1=500. With it the faulted core gives an open-switch margin of 5.4 deg
   at ff_cold, 4.7 at tt, 7.3 at ss_hot and -17.9 at ss_cold, and the product's margins do not
   move (68.2 deg open at ff_cold, as before). rshunt=1e12, gmin=1e-11 and the KLU solver each also
   converged and gave the same margin.
Run
   ``signoff run signoff/lazslew.toml`` in CI (faults), then ``signoff sim`` of loop at the lock's
   corners on a copy with the patch applied and ``make layout``, and hand runs of its deck at
   ff_cold with each option.

48. Model settling moved at ss_hot on the new core
--------------------------------------------------

Symptom
   model_agreement read 16.65 % at ss_hot on the extracted core of the eighth release, against 15:
   the model settled the rising step in 139.1 ns and the transistors in 166.9 ns. The transistors
   overshot that step by 32 mV and the model by 9 mV.
Cause
   tau_off, which sets how fast the drive falls back from a large swing and so the overshoot, was
   fitted to a mid-range step whose input returns in 2 ns. A full-range step ends at the edge of
   the range, with inm brought back by the feedback at the slew rate. At ss_hot and 1.55 V the
   transistors let go about 1 ns later than the model so fitted. Two parameters were not fixed by
   the data: i3 sat at or near an end of its range at every corner (94 to 100 mA, or 1 uA at
   ss_cold) and ksr_snk at 0.007 or less, near its bound of zero (doc/attempts.rst section 4);
   dropping both left 16.64 %.
Fix
   i3 and ksr_snk are dropped from the model and its fit. The model bench holds inp and out at
   each end of the range (0.45 and 1.55 V), steps inm 0.6 V inwards and brings it back at 60 V/us,
   the slew row's limit, and tau_off is fitted to those two records with the slew rates kept from
   the mid-range step.
Run
   ``signoff sim signoff/lazslew.toml model`` at the lock's corners, before and after, and refits
   by hand on the records of the first run.

49. Low-power follower window under the plan's figure at sf_hot
---------------------------------------------------------------

Symptom
   With lp high, fvf_lp read a follower window of 0.221 V at the sf_hot crossing and 0.288 V at
   ss_hot, against the plan's 0.25 V, while normal mode held 0.291 V and 0.358 V there.
Cause
   The shift current through R3 and R4 is one sink unit, which falls to about 0.65 with lp high,
   and the drop falls with it.
Fix
   None in this release. The low-power share, which sets this drop, is chosen anew from whole
   units in release 9, and the window with lp high is judged then. The item stands in
   signoff/pending as fvf_window_lp.
Run
   ``make crossings`` of the eighth release (doc/crossings.rst) and the fvf_lp bench in the CI run
   of ``make test`` on a clean clone.

50. Mode-change bench past the time-out at the cold corners
-----------------------------------------------------------

Symptom
   In a CI run of ``make test`` on a clean clone, the lpmode runs at ss_cold and ff_cold had not
   finished after 30 minutes, so mode_change_acquisition and mode_change_supply gave no value at
   two corners and the run of signoff/lazslew.toml ended in SIGNOFF FAIL. The CI run before it,
   with the same benches and circuit, had finished them; tt and ss_hot took about 24 minutes each.
Cause
   The deck gave tran no maximum step, so ngspice took the 0.2 ns print step as the largest
   step, and the 21 us record held about 110000 points of three extracted buffers, most of them
   in the 4 us rests, where nothing moves.
Fix
   The deck allows steps of up to 2 ns, and writes 15 digits, since 9 digits printed two points
   near a switch edge at the same time and the post script refused the record. Its points fell to
   about 20000. At tt the mode-change time moved from 213.33 to 213.26 ns and the supply figures
   stayed the same.
Run
   The lpmode decks of that CI run at tt and ss_cold, changed by hand and run alone with ngspice,
   one thread each: 266 s at tt and 490 s at ss_cold, read by ``lazslew.post lpmode``; then the CI
   run of ``make test`` on a clean clone with the changed deck.
