Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second review of the
plan followed with one more case. The table gives each finding that held, its severity, the fix or
the reason for none, and the test or run that covers it. Figures are from the schematic, run
``signoff run signoff/lazslew.toml`` of the first release, unless a hand run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The FVF with its drain on the shunt gate leaves the follower in triode over most of the input
       range, so S sticks near vdd and the supply current reaches 0.2 to 1 mA.
     - blocker
     - Each FVF is folded: the follower runs into an NMOS diode, and an NMOS then PMOS mirror
       returns its current to the shunt gate against fixed and cross-coupled sinks.
     - supply_current, the largest of in = 0.4, 1.0 and 1.6 V (71.4 uA at tt), and the fvf, settle
       and thd rows at every corner. The crossings are not run yet and stand in signoff/pending.
   * - R2
     - Breaking one of the two FVF loops that share S measures a ratio that never crosses 0 dB, or a
       margin about 14 deg too high.
     - blocker
     - The fvf bench inserts a Tian probe at S between the joined shunt drains and M1 to M4, and
       takes the least margin of the balanced state and each side leading.
     - fvf_stability at every corner, least 87.9 deg at ss_hot. The planted fault of this release
       is a different one (wide_fold_sink, aimed at supply_current).
   * - R3
     - A bench that cuts by device name finds nothing in an extracted core.
     - major
     - The cut is chosen by the net name of S, and the bench fails when it finds no shunt or a
       count other than the schematic's two.
     - fvf_stability; the extracted core comes with the layout and stands in signoff/pending.
   * - R4
     - Corners that move rppd and cap_cmim together never reach the slowest or least stable R/C.
     - major
     - The locked corners pair ss_hot with low R and high C, and ff_cold with high R and low C.
     - Every row at ss_hot and ff_cold.
   * - R5
     - A 1 pF compensation capacitor leaves about 42 deg with the switch open at ff_cold.
     - major
     - Cc is a 3 pF cap_cmim at the output.
     - phase_margin_open at every corner, least 49.0 deg at ff_cold.
   * - R6
     - No bench sees the boosted loop with the switch open while the input moves.
     - major
     - The acquire bench runs the SAR sequence and prints the open-switch settling too.
     - The function rows and the project row open_acquisition, worst 118.3 ns at ff_cold.
   * - R7
     - At reltol 1e-4 the simulator's error is the size of the 0.18 mV band.
     - major
     - settle, acquire, thd and step run at reltol 1e-6 with vntol 1e-9.
     - ``make tolerance``: the figures move by 0.51 % at most at ten times tighter tolerances
       (doc/tolerance.rst).
   * - S1
     - With 10 mV of input offset the losing FVF's gate rests at vdd, and a step that needs that
       side waits for the gate to slew down at the sink current.
     - major
     - Each gate is clamped at the level where a quarter-size shunt replica carries 1.25 uA, and a
       cross-coupled sink from the other side's follower pulls the gate down fast during a step.
     - Project row settling_skewed, settle with 12 mV on M1 of either sign at every corner, worst
       261.2 ns at ff_cold. Hand runs at ss_hot: 228 ns with both, 366 ns without the clamp and
       412 ns with neither (the fixed sink then doubled to keep I_B).
   * - R8
     - On a full step the shunts boost to 1.7 mA at ss_hot, but the output slews at 13 to 15 V/us
       because M9 and M12 drop into triode under cascodes whose gate is fixed near 1.0 V.
     - major
     - The cascode gate ncas now rises with the branch current: small replicas of M9 and M12, each
       capped by a series sink from nbias, add to 1.25 uA from nbias in a diode. M7 and M8 are
       80u/1u and M12C is 88u wide. The slew at ss_hot stays short of 60 V/us; a larger cap on the
       replicas makes the open-switch loop ring at ff_cold (doc/attempts.rst, section 1).
     - Project row slew_rate (settle.slew_vus) at every corner, listed in signoff/pending with its
       best figure.
   * - R9
     - A step kicks the input node far past the source, 0.78 V at tt and 1.07 V at ff_cold.
     - major
     - The cross-coupled sinks are capped near 10 uA by series sinks from nbias (XM39, XM40), the
       input devices are 48u/0.4u and 19.2u/0.4u, so turning them on draws less gate charge, and
       0.5 pF from S to vdd holds S when the switch closes onto the held charge, which was the
       largest kick of all.
     - Project row input_kick (acquire.in_kick_mv) at every corner. The measure takes the largest
       excursion either way from the source level once v(in) has first reached it, so the kick at
       the closing of the switch counts too.
   * - R10
     - The takeover and the quiescent point depend on fold, sink and clamp matching that the offset
       row does not exercise during a step or a sine.
     - minor
     - settle and thd run the same 30 fixed-seed samples at tt. Under mismatch the second harmonic
       of the thd sine grew (an unbalanced hand-over between the two FVFs) until the gate clamp was
       set so that the idle shunt keeps about 10 uA (doc/attempts.rst, section 2).
     - Project rows settling_mismatch and thd_mismatch.
   * - R11
     - M9 and M12 cannot stay saturated at 1 mA on 3.0 V, and a fixed cascode level high enough for
       the boost takes M12C out of saturation at rest near out = 0.4 V.
     - major
     - M9 and M12 may enter triode during a step, and ncas rests near 0.9 V and rises only with the
       branch current.
     - The slew_rate, thd and settle rows at every corner.
   * - R12
     - The fvf bench finds no shunt in an extracted core whose nets are numbered, and defines
       lazslew_core twice.
     - major
     - The layout labels s, a, b, c, d, gp, gm, xp, xm, n9, n12 and ncas on metal. benches/fvf.py
       cuts by net name, prints how many shunt devices it cut, checks their total width against the
       schematic's 80 um, and includes the schematic core only where the netlist lacks it.
     - fvf_stability on the extracted core at every corner, and tests/test_fvf_cut.py (a numbered
       netlist and an extra shunt piece must fail).
   * - R13
     - settle_skew shifts M1 by a schematic path that does not exist in the extracted netlist.
     - minor
     - benches/settle_skew.py finds M1 by its nets (gate on inp, drain on a, source on s) and fails
       when it finds none or pieces whose total width differs from the schematic's M1. A drawn
       device may be split into any number of pieces, so the width is compared, not the count.
     - settling_skewed on the extracted core at every corner, and tests/test_settle_skew_find.py.

The findings that the first review checked and found sound (polarity, output charge, error budget,
time constants, WTA distortion, closed-switch zero, offset budget, power-up, kickback and run time)
needed no change. Power-up gained a project row, power_up, because the cross-coupled sinks of S1
could in principle hold both shunts on (doc/failures.rst, failure 10).

Review of the output branch change
----------------------------------

The change to lazslew_mirror (the nbias port, the adaptive cascode level and the wider M7 and M8)
and the capped cross-coupled sinks were given, with the specification only, to one reviewer who
worked by reading and hand calculation before they were built. Its findings and what became of
each are listed below. "Run" names the bench and corner of a scratch copy of the configuration on
the schematic, as recorded in doc/attempts.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - Case
     - Finding
     - Severity
     - Outcome
   * - V1
     - M8 has no cascode, so the output resistance is ro8 alone and THD may reach about -65 dBc.
     - high
     - Held in part. M7 and M8 went from 0.5u to 1u (80u wide), which moved the thd figure at tt
       from -76.2 to -80.5 dBc on the schematic. No cascode was added, to keep the headroom at
       out = 1.6 V on 3.0 V.
   * - V2
     - ncas is a high-impedance node inside the output loop, through the replicas and through
       Cgd of the cascodes, and can ring with the boost.
     - high
     - Held. With the replicas capped at 20 uA the open-switch step at ff_cold rang as a limit
       cycle of about 40 ns period, and four times more current in the ncas generator made it
       ring at tt too. The fix came from the input side (smaller input devices, 0.5 pF on S), and
       the cap on the replicas stays at 4u/1u (doc/failures.rst, failure 12).
   * - V3
     - The replica ratio is so small that ncas barely rises at 1 mA.
     - medium
     - Held in part. The series caps set the top of ncas near 1.8 V at full boost, and ncas rose to
       1.45 V on the falling step at ss_hot in the slew runs; the slew at ss_hot remains short.
   * - V4
     - At rest M9 and M12 keep only 40 to 70 mV above saturation at 3.0 V, -40 C.
     - medium
     - Not changed. The rest level of ncas is that of the first release's mirror less 0.15 V, and
       the thd row at ss_cold is met (-80.5 dBc on the extracted core).
   * - V5
     - The wider M7 and M8 put a low pole at d when the quiescent current is small.
     - medium
     - Checked by the loop rows: phase_margin_open at ff_cold is 59.6 deg on the extracted core
       (limit 45).
   * - V6
     - A capped cross sink only slows the fall of G, so S still overshoots later.
     - medium
     - Held. The caps changed the kick little; the smaller input devices and the capacitor on S
       brought it under 250 mV.
   * - V7
     - The new bias path needs a start-up check, and it adds about 2.5 uA at rest.
     - low
     - Covered by the power_up row at every corner and by supply_current.


Review of the power-down plan
-----------------------------

The power-down plan was given, with the specification and the rest of the plan, to one reviewer
who had no part in it and worked by reading. Its findings, all adopted, are listed below with the
run that covers each. "Release run" is ``signoff run signoff/lazslew.toml --release`` of the fourth
release, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - With G pulled to vdd and nbias at vss, the clamp PMOS from G to vss keeps about 1.6 V of
       gate drive, because vcl rises only through two diodes in subthreshold. At the cold corners
       each clamp carries of order 10 uA 10 us after entry. A bench that starts with pd already
       high misses it.
     - blocker
     - vcl has its own pull-up, M45. The pdown bench enters power-down from normal operation and
       reads the supply 10 us and 1 ms after pd rises.
     - power_down_current at every corner, 4.7 nA at worst (ss_hot) in the release run. Without
       M45 the schematic drew 18.0 uA at 10 us and 2.0 uA at 1 ms at ss_cold (``signoff sim
       signoff/lazslew.toml pdown --corner ss_cold --schematic`` on a scratch copy).
   * - R15
     - Without the G, nbias or d pull device each node still returns to its off level once the
       reference is off, and a wake chain of about 0.6 us fits inside 2 us, so the planned fault
       could not fail a row.
     - major
     - The planted fault leaves out the vcl pull-up, and the wake limit is 1 us.
     - tests/faults/no_vcl_pullup.patch, caught by power_down_current in the release run (22.4 uA
       at ss_cold, three of four corners above 1 uA). wake_time is 315.6 ns at worst (ss_hot).
   * - R16
     - Measured against the input, the wake-up time would hold the static error of the buffer,
       which moves by 1.2 mV over the range, and any offset of a few mV.
     - major
     - The capacitor is measured against its own final value, the mean of the last 20 ns of a
       10.5 us record, as the settle bench does.
     - wake_time and wake_time_mode_change, and the wake cases of tests/test_post.py (one settles
       3 mV away from its source level).
   * - R17
     - The folds latch where the NMOS cross-coupled sinks are strong against the PMOS push
       mirrors, with fast NMOS and slow PMOS on 3.0 V, which no power-up or wake run reached.
     - major
     - The powerup, wake and latch benches run at the sf and fs crossings at -40 C and 85 C on
       3.0 V, and latch_release is a project row at the four corners.
     - doc/crossings.rst from ``make crossings``, where no crossing latches (62.0 to 74.9 uA, wake
       223.7 to 279.7 ns), and latch_release (61.8 to 71.8 uA) in the release run.
   * - R18
     - The pull devices sit on nets inside lazslew_core, which was drawn before they existed, and
       instance lines that name the core's ports would not elaborate. A PMOS with its gate at vss
       would alone draw 3.4 uA in power-down.
     - minor
     - The script draws the inverter MI1 and MI2, the pull-ups M43, M44, M45 and M37 and the pd
       pin, and the core is drawn and extracted again. Every bench ties pd low, and no device
       draws from vdd without bias in power-down.
     - ``signoff run signoff/lazslew_core.toml`` (DRC clean, LVS match, SIGNOFF PASS), every row
       of the release run on the new extraction, and power_down_current.

Review of the fourth release and of the later plan
--------------------------------------------------

The built fourth release was read as a designer would, with short runs at one corner on scratch
copies of the extracted core (R19 to R22). The plan for the repairs, the whole cell drawn and the
low-power mode was then given, with the specification and the rest of the plan, to one reviewer
who had no part in it and worked by reading (R23 to R27). All findings were adopted. "Release
run" is ``signoff run signoff/lazslew.toml`` of the fifth release, on the extracted core with
lazslew_bias from its schematic. R23, R25 and R26 concern the low-power mode, built in the seventh
release, whose figures are from ``signoff run signoff/lazslew.toml --release`` of that release on
the extracted core and bias. R24 concerns the drawn bias block of the sixth release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The fvf bench opened the loops only at balance and at 10 mV, where both G clamps conduct.
       With 0.3 V of differential input the clamp of the winning G lets go, the loop gain is 40 to
       47 dB and the margin is 10.8 deg at ff_cold on the extracted core (inp 0.7 V, inm 0.4 V).
       A full-range step overshoots by 13.6 % on the closed switch and 14.8 % on the open one.
     - major
     - The fvf bench takes the least margin of fifteen states (0, plus and minus 0.1 V and 0.3 V
       at in = 0.4, 1.0 and 1.6 V). The fold devices are 0.5u long, a 10 fF capacitor leads each
       fold from X to G, and the cross-coupled sink caps pull near 15 uA (failures 28 and 29,
       doc/attempts.rst section 5).
     - fvf_stability in the release run, least 52.0 deg at ff_cold. full_step_overshoot, 7.9 %
       at worst (ff_cold). open_step_overshoot is missed (17.1 % at ff_cold) and stands as out
       of reach with the records of doc/attempts.rst section 6, because its cause is the takeover
       of the idle FVF and not the FVF margin (failure 31).
   * - R20
     - A multiplexer channel at 0 V or vdd pushes the input pin beyond the rails through the
       source, the return from vdd kicks the input node by up to 0.53 V, and the supply rises to
       124 uA while the input sits at 0 V. No row holds the recovery.
     - moderate
     - The overload bench holds the input at 0 V and at vdd for 2 us each and returns it to the
       other end of the range, and prints the kick, the input extremes and the supply at either
       rail. The datasheet states this behaviour in its operating conditions.
     - overload_recovery, 156.9 ns at worst (ss_hot) against 500 ns, and the overload cases of
       tests/test_post.py.
   * - R21
     - The extracted netlist holds no capacitance of the nwell on S (442 um2, 122 um of edge),
       because the kit's Magic extraction does not extract it.
     - minor
     - A pending row whose reason starts with 'tool:', and ``make wellcap``, which adds the kit's
       nwell junction (ddnwpsub) on S in a scratch copy of the extracted core.
     - doc/well_cap.rst (fvf, settle and acquire at ff_cold and ss_hot, with and without the
       well), quoted in the datasheet.
   * - R22
     - R1 and R2 alternate without a common centroid, and the matched NMOS rows end without
       dummies.
     - minor
     - R1 and R2 are drawn as ABBA segments on one centroid, and a vss dummy ends each of the rows
       of M9 and M12, of their cascodes and of M10 and M11.
     - offset in the release run, 1.51 mV sigma over 30 samples on the extracted core (2.01 mV in
       the fourth release), and DRC and LVS in ``signoff run signoff/lazslew_core.toml``.
   * - R23
     - In a low-power mode that halves every bias current, gm1 gm9 R falls to about 0.36, so
       settling at ss_hot comes near 500 ns and THD near -70 dBc, and the FVF repair may cost no
       settling time.
     - blocker
     - The second diode keeps about 0.6 of every current. The FVF repair took the route that
       costs least settling (4.3 ns at ss_hot, doc/attempts.rst section 5, attempt 7) instead of
       a larger C5 and C6. A scratch run at 0.6 then gave -67.5 dBc for thd_lp at ss_hot, so the
       bias line was halved to 2.5 uA of supply and the core keeps about 0.65 (failures 36 and 37).
     - Built in the seventh release. settling_lp 345.5 ns, acquisition_lp 244.6 ns, thd_lp
       -70.36 dBc (all at ss_hot) and supply_current_lp 42.74 uA at tt.
   * - R24
     - Once lazslew_bias is drawn, a fault that edits only its schematic no longer reaches the
       simulation, so narrow_sink_diode.patch would stop failing.
     - major
     - A fault on a drawn block edits its schematic and its layout script alike, with
       build = "make layout". Both layout scripts now take their sizes from the schematic, so
       narrow_sink_diode.patch edits the schematic and narrows the drawn XMB5 through it.
     - Built in the sixth release. narrow_sink_diode.patch, built with ``make layout``, is caught
       by supply_current in ``signoff run signoff/lazslew.toml`` on the extracted bias block
       (319.4 uA at tt on a scratch copy, ``signoff sim signoff/lazslew.toml iq --corner tt``).
   * - R25
     - A change of mode moves the offset by about 0.56 mV sigma, which the mode-change row does
       not see.
     - moderate
     - The offset bench runs with lp high on the same seeds and prints the shift, and the
       datasheet asks the ADC to calibrate its offset again after a change of mode.
     - Built in the seventh release. offset_shift_lp, 0.247 mV sigma over 30 samples at tt.
   * - R26
     - No row checks that the second diode carries its share in low-power mode.
     - minor
     - A second row of the bias block's configuration with lp high.
     - Built in the seventh release. bias_sink_lp_current in ``signoff run
       signoff/lazslew_bias.toml``, 0.805 to 0.822 uA over the four corners against 0.675 to
       0.825 uA.
   * - R27
     - One bench cannot print the larger of the closed-switch and open-switch overshoot, since
       benches share no results.
     - minor
     - Two figures, settle.overshoot_pct and acquire.open_overshoot_pct, each with its row.
     - full_step_overshoot and open_step_overshoot in the release run, and the overshoot cases of
       tests/test_post.py.

Review of the fifth to seventh releases and of the plan of the eighth
---------------------------------------------------------------------

The built fifth to seventh releases were read as a designer and as an integrator would, with short
runs at one corner on scratch copies of the extracted leaves (R28 to R37). The plan of the repairs
was then given, with the specification and the rest of the plan, to one reviewer who had no part in
it and worked by reading (R38 to R42). All findings were adopted. The eighth release changes the
core once for R28, R30 to R32 and R38 to R42, and draws it once. "Release run" is the run of
``signoff run signoff/lazslew.toml`` in CI on a clean clone of the eighth release, on the
extracted core and bias; "crossings record" is doc/crossings.rst of ``make crossings`` on the same
release. Entries that later releases build stand as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - thd_lp was -68.15 dBc at the fs_hot crossing and -69.37 dBc at sf_hot (rppd bcs,
       cap_cmim wcs), and -70.36 dBc at ss_hot, against -70. Normal mode reached -70.56 dBc over
       30 mismatch samples at fs_hot, so THD followed the offset between the two sides.
     - major
     - The source was the clamps of gp and gm at balance: both conducting, they loaded the common
       mode of the FVF loops, so the pair's tail followed the input level (failure 44; no device
       leaves its region). An NMOS diode pair from gp and gm to a common tail (XM66 to XM68) now
       damps their difference and leaves their common mode to the loops, and the clamps are 0.5u
       wide (doc/attempts.rst, section 9). The crossings configuration
       that gates thd and thd_lp in CI is release 9's and is not built yet.
     - thd_lp in the release run, -79.02 dBc at ss_hot and -71.09 dBc at ff_cold, its worst
       corner now. In the crossings record thd_lp is -73.63 dBc at fs_hot and -76.41 dBc at
       sf_hot, and thd -85.04 and -86.89 dBc.
   * - R29
     - bias_sink_lp_current read 0.822 uA at ff_cold against 0.825 uA, from a 0.53u diode whose
       share drifts with extraction and mismatch.
     - major
     - Not built yet: the share from whole units is release 9's, chosen now that thd_lp holds
       (R38).
     - bias_sink_lp_current in ``signoff run signoff/lazslew_bias.toml``.
   * - R30
     - The open-switch overshoot (17.4 % at ff_cold on the seventh release) came from the late
       turn-off of the gate line d of the source mirror, not from the idle FVF as failure 31 had
       it.
     - major
     - Failure 31 corrected. Three turn-off paths of d, off at rest, were tried (doc/attempts.rst,
       section 6, attempts 5 to 7). Each that fired early enough also fired at the end of a
       closed-switch slew and cut the slew to about 32 V/us, or slowed the low-power settling past
       its rows, so none is kept. The row stands as out of reach with the eighth release's
       figure, and its planted fault is not built (turn_off_fault in signoff/pending).
     - open_step_overshoot and open_step_overshoot_lp in the release run, as unmet rows
       (25.67 % and 18.00 % at ff_cold).
   * - R31
     - The slew row missed at ss_hot (47.4 V/us) and every stronger sink drive had rung with the
       switch open.
     - moderate
     - Three attempts with a stronger sink drive on the eighth release's core (doc/attempts.rst,
       section 1, attempts 11 to 13). Attempt 11 slowed the edge; attempts 12 and 13 took the
       open-switch overshoot at ff_cold to 38.6 % and 46.5 %, and the one that met 60 V/us
       (attempt 13) took supply_current_lp to 49.3 uA. Since R30 has no fix, none is kept.
     - slew_rate in the release run, as an unmet row (48.27 V/us at ss_hot).
   * - R32
     - The follower window at in = 0.4 V was -0.028 V at sf_hot and 0.035 V at ss_hot; it is
       0.4 V + |Vtp3| - VGS13, which no size moves.
     - major
     - Each X node sits a fixed drop below the gate line of its sink: a sink unit's current
       through a 432 um rppd resistor (R3, R4), bypassed by a cmim capacitor (failures 40 to 43).
       M13, M15, M23 (and M14, M16, M24) share that gate line.
     - fvf_window in the release run, least 0.358 V at ss_hot; 0.291 V at sf_hot and 0.595 V at
       fs_cold in the crossings record. With lp high the window is 0.221 V at sf_hot, which stands
       open as fvf_window_lp (failure 49).
   * - R33
     - The boundary on 189/0 made the kit's density deck judge a chip over this cell alone.
     - major
     - Not built yet (release 10).
     - None yet.
   * - R34
     - The abstract had no TopMetal2 obstruction over the capacitor plates, and no fill rule.
     - major
     - Not built yet (release 10).
     - None yet.
   * - R35
     - The model had no pd or lp and no committed cards, and its fit was not well posed (i3 at a
       bound at three corners, two runs of one circuit far apart).
     - major
     - Part built: model_agreement moved to 16.65 % at ss_hot on the new core, so the fit was made
       well posed. i3 and ksr_snk are dropped, and tau_off comes from ramps at the ends of the
       range (failure 48, doc/attempts.rst section 4). The cards, pd, lp, the low-power row and a
       check that a rerun reproduces the cards to 1 % are release 9's and are not built yet.
     - model_agreement in the release run, 4.16 % at ss_hot and 10.93 % at ff_cold, its worst
       corner.
   * - R36
     - pd and lp had no thresholds or input capacitance, lp no setup time, ibias no range, and the
       datasheet no absolute maximum ratings or load range.
     - moderate
     - Not built yet (release 10).
     - None yet.
   * - R37
     - CI took 2288 s on a clean clone.
     - minor
     - Not built yet (release 9).
     - None yet. CI took 2504 s on a clean clone of the eighth release.
   * - R38
     - No share of whole units met both thd_lp and the bias row on the seventh release's core.
     - blocker
     - The core repair of R28 came first. The share is chosen in release 9 and is not built yet.
     - thd_lp at ss_hot in the release run and at fs_hot and sf_hot in the crossings record.
   * - R39
     - A pull-up of d driven from the sink side acts after the peak; d must turn off within
       about 1.1 ns of b falling.
     - major
     - Attempts 5 and 6 of doc/attempts.rst section 6 took the trigger from the difference of the
       currents of M7 and M9, attempt 7 added a veto for the closed switch; M7 and M8 kept 1u.
       None is kept (R30).
     - open_step_overshoot, loop, loop_lp and step in the release run.
   * - R40
     - A PMOS source-follower shift would put the X sink into triode at fs_cold and pin X at vss.
     - blocker
     - The shift is a resistor drop, which does not track |Vtp|, with the four mirror gates on the
       same node, and its window is a project row (fvf_sink_window, at least 0.1 V). The new
       nodes yb, yp, ym and gtail are labelled, and M62 pulls yb to vdd with pd high.
     - fvf_sink_window in the release run, least 0.231 V at ff_cold; 0.159 V at ff_hot and
       0.307 V at fs_cold in the crossings record; latch_release and power_down_current in the
       release run.
   * - R41
     - A new node costs FVF margin, and buying it back costs low-power current; the probe at S
       never cut the new inner loop.
     - major
     - The shift adds no active pole: a resistor bypassed by a capacitor. The fvf bench opens the
       inner loop at each sink line as well as the loop at S and judges the lower margin. The new
       current is counted in supply_current and supply_current_lp.
     - fvf_stability and fvf_stability_lp in the release run, 61.91 and 60.61 deg at ff_cold
       (51.84 deg before); fvf and fvf_lp at ff_hot in the crossings record, 63.70 and 61.11 deg;
       supply_current 69.20 uA and supply_current_lp 42.85 uA at tt (68.82 and 42.74 before).
   * - R42
     - The plan drew the core in two releases.
     - major
     - Every change of the core of the eighth release is drawn once (layout/lazslew_core.py),
       DRC and LVS clean.
     - DRC and LVS in ``signoff run signoff/lazslew_core.toml`` and the rows of the release run
       on its extraction.
   * - R43
     - After the eighth release: with lp high, THD and full-range settling of mismatch samples were
       seen to miss -70 dBc and 500 ns.
     - major
     - Datasheet sections 8 and 14 and the README state it.
     - No row.
