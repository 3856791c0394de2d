Attempts on missed rows
=======================

A project row that stays missed is kept in signoff/pending with its best figure. Each attempt on it
is recorded here with the change, the figure and the run that gave it. Unless a section says
otherwise, a run is ``signoff sim`` of the named bench and corner on a scratch copy of
signoff/lazslew.toml whose schematic carries the change, with the three leaves of the core
simulated from the schematic. A rejected change was not kept, so each line starts from the last
change that was.

1. Slew rate (slew_rate)
------------------------

The row asks for 60 V/us on the lesser of the rising and falling 20 to 80 % slew of the settle
record, at every corner. ss_hot is the corner that misses, on the falling edge. Near the end of
that edge M12 and M12C are both in triode with the output below 0.7 V, and the current follows the
error, so the last part of the window is slow.

.. list-table::
   :header-rows: 1
   :widths: 6 50 16 28

   * - No.
     - Change
     - Slew at ss_hot (V/us)
     - Other effect
   * - 1
     - Cascode level from replicas of M9 and M12 with a series cap of 1u/1u at nbias.
     - 28.5
     - none seen
   * - 2
     - Series cap 2u/1u.
     - 37.2
     - none seen
   * - 3
     - Series cap 4u/1u.
     - 44.4
     - none seen
   * - 4
     - M12C doubled to 44u.
     - 51.9
     - The open-switch step rings at ff_cold (found later with the acquire bench).
   * - 5
     - M7 and M8 at 80u/1u, M1 to M4 at 48u/0.4u and 19.2u/0.4u, 0.5 pF on S, M12C at 88u. With the
       gate clamp of section 2, attempt 7 (51.9 V/us), and with the Cc of attempt 10, this is the
       released circuit.
     - 51.6
     - Open-switch ringing gone, input kick met.
   * - 6
     - Series cap 8u/1u, on attempt 5 with M12C at 44u.
     - 55.2
     - Open-switch settling at ff_cold 394 ns and input kick 328 mV at ff_cold, so rejected.
   * - 7
     - Four times the current in the whole ncas generator, on attempt 5 with M12C at 44u.
     - 55.0
     - The open-switch step limit-cycles at ff_cold, so rejected.
   * - 8
     - Gate clamp at an eighth-size shunt copy (section 2, attempt 7), then series cap 6u/1u.
     - 53.6
     - Input kick 227 mV at ff_cold. Not kept, since the gain is small against the loss of margin.
   * - 9
     - Gate clamp as in attempt 8, then XM31 at 1u/4u for a higher ncas.
     - 53.1
     - Not kept, for the same reason.
   * - 10
     - Cc from 3 pF to 3.8 pF on the released circuit, to bring the output noise at the ff, 3.0 V,
       85 C crossing from 83.2 to 78.8 uVrms. Kept.
     - 49.4
     - 44.9 V/us on the extracted core in ``signoff run signoff/lazslew.toml``.
   * - 11
     - M12C twice as wide, on the extracted core of the eighth release (48.3 V/us before).
     - 43.9
     - Open-switch overshoot at ff_cold 20.0 % against 25.7 %.
   * - 12
     - Series caps M41 and M42 at 8u/1u, on the eighth release.
     - 50.7
     - Open-switch overshoot at ff_cold 38.6 %.
   * - 13
     - Four times the current of the whole ncas generator, on the eighth release.
     - 61.7
     - Open-switch overshoot at ff_cold 46.5 %, supply at rest 79.3 uA at tt and 49.3 uA in
       low-power mode.

Attempts 1 to 4 ran the settle stimulus on a copy of the settle bench that saves more nodes, and
attempts 5 to 7 the settle bench itself. The figure on the extracted core is in the README.

Attempts 11 to 13 ran ``signoff sim`` of settle at ss_hot and acquire at ff_cold on scratch copies of
signoff/lazslew.toml whose lazslew_core is the extracted core of the eighth release with the change
edited in. They retry the stronger sink drive of attempts 4, 6 and 7 against the cause that section
6 now gives for the open-switch overshoot. Every drive that quickens the falling edge also keeps the
source mirror on for longer at the end of an open-switch step, and the one that meets 60 V/us
(attempt 13) nearly doubles that overshoot and misses supply_current_lp. Since no turn-off of the
source mirror was found that leaves the closed-switch slew alone (section 6), the trade stands.
Attempts 11, 12 and 13 are written out in doc/attempts/, and the row names them under out_of_reach
in signoff/lazslew.toml, so that it stands at a release printed as unmet with its best figure.

2. THD under mismatch (thd_mismatch)
------------------------------------

The row asks for -70 dBc in every one of 30 fixed-seed mismatch samples of the thd bench at tt. The
failing samples had a second harmonic of -67 dBc and a third below -84 dBc, so the hand-over
between the two FVFs had become unbalanced by mismatch. Each run is ``signoff sim`` of thd at tt
with 30 samples. Attempt 7 met the row.

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - No.
     - Change
     - Worst sample (dBc)
     - Samples outside
   * - 1
     - First cut of this release (input devices 120u/0.5u and 48u/0.5u, M7 and M8 40u/0.5u).
     - -66.2
     - 2
   * - 2
     - Cascode level from nbias alone (replicas off), on attempt 1.
     - -66.1
     - not counted
   * - 3
     - Cross-coupled sinks without their caps, on attempt 1.
     - -67.4
     - not counted
   * - 4
     - M7 and M8 back to 20u/0.5u, on attempt 1.
     - -66.4
     - not counted
   * - 5
     - Released circuit (section 1, attempt 5). Nominal -79.5 dBc.
     - -66.8
     - 3
   * - 6
     - Cross-coupled sink caps widened to 8u/1u, on attempt 5.
     - -66.3
     - not counted
   * - 7
     - Gate clamp reference XM27 at an eighth of the shunt (5u) instead of a quarter, on attempt 5,
       so the idle shunt keeps about 10 uA instead of 5 uA. Kept.
     - -74.6
     - 0

The first release reached -71.6 dBc in its worst sample with the same seeds, but its draws fall on
other devices, since this release has more of them.

3. Input kick (input_kick)
--------------------------

These attempts brought the row within its limit on the schematic and are kept because the measure
and the fix depend on each other. Each run is the acquire bench.

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - No.
     - Change
     - Kick at tt (mV)
     - Kick at ff_cold (mV)
   * - 1
     - Cross-coupled sinks capped near 10 uA, cascode level from replicas.
     - 380
     - 474
   * - 2
     - A PMOS in series with the shunts that caps them near 0.6 mA, on attempt 1.
     - 374
     - not run
   * - 3
     - NMOS clamps from a and b to c, on attempt 1.
     - 374
     - not run
   * - 4
     - Input devices halved in width, with M7 and M8 at 80u/1u.
     - 346
     - 372
   * - 5
     - Input devices at 48u/0.4u and 19.2u/0.4u.
     - 306
     - 336
   * - 6
     - 0.5 pF from S to vdd, M12C at 88u.
     - 188
     - 211
   * - 7
     - Gate clamp at an eighth-size shunt copy (section 2, attempt 7). Released circuit.
     - 194
     - 217

4. Model agreement (model_agreement)
------------------------------------

The row compares the settling time of the settle stimulus on the Verilog-A model, fitted at the
corner, with that of the transistors (extracted core, schematic bias), in percent of the
transistors' figure. Each run is ``signoff sim signoff/lazslew.toml model`` at the named corner in
the working tree, with the model and its fit at that stage. Where a figure is marked by hand, the
model deck of that run folder was run again with the one parameter changed in its card. The
attempts are kept because the row is met only since the fourth one.

.. list-table::
   :header-rows: 1
   :widths: 6 46 12 12 12 12

   * - No.
     - Change
     - tt (%)
     - ss_cold (%)
     - ss_hot (%)
     - ff_cold (%)
   * - 1
     - Static class AB curve from one sweep at 1.0 V, two poles after it. The model slews at
       86.7 V/us at tt, where the transistors slew at 60.7 V/us, and overshoots after the step.
     - 2.0
     - not run
     - 11.2
     - not run
   * - 2
     - The drive (the input behind the second pole) slew-limited while it grows, slew rates
       fitted to the output current of an input step with out held. Falling back at the second
       pole gives 21.2 % at ss_hot by hand, a fitted fall-back time of 1.8 ns gives 14.6 %.
     - not run
     - not run
     - 14.6
     - not run
   * - 3
     - Class AB limits that move with the level on inm, read from sweeps at 0.45, 1.0 and 1.55 V,
       on attempt 2. At ff_cold the transistors' rising edge overshoots by 160 mV, pushed by the
       input node, which the model keeps still.
     - 0.5
     - 4.7
     - 10.4
     - 22.0
   * - 4
     - Input charge: the gates of the pair against S, taken as the lower input plus the drive,
       with both capacitances read from the input current of the same step. gm from the ac run,
       noise floor fitted up to 10 MHz.
     - 2.3
     - 0.1
     - 8.2
     - 13.6
   * - 5
     - gm moving with the level on inm, from the slopes at balance of the three sweeps (the model's
       THD at tt had been 10.9 dB better than the thd row). Released model.
     - 0.0
     - 3.5
     - 5.6
     - 12.5
   * - 6
     - Attempt 5 on the FVF repair, with the two-pole fit of the transconductance taken up to
       100 MHz instead of 300 MHz.
     - not run
     - 26.5
     - not run
     - not run
   * - 7
     - As attempt 6, with the fit taken up to 150 MHz.
     - not run
     - 21.1
     - not run
     - not run
   * - 8
     - Attempt 5 on the FVF repair, with a third pole that quickens with the output current by
       sqrt(1 + abs(i) / i3), i3 fitted with the slew rates and tau_off to the drive step.
     - 4.8
     - 1.3
     - 10.8
     - 14.5
   * - 9
     - Attempt 8 with a slew limit of the drive that rises with the class AB boost, by ksr_src or
       ksr_snk per unit of (abs(x) / va)^pw, both fitted with the rest to the drive step. Kept.
     - 4.8
     - 11.1
     - 10.6
     - 6.8

In attempt 5, ff_cold keeps the least margin. With the transistors' own input waveform in place of
the source,
attempt 3 gave 102.9 ns against 117.8 ns, so the rest of the difference at that corner lies in the
recovery after the overshoot. 10 ns after the peak the transistors are still 50.6 mV above the final
value and the model 8.6 mV. The cause of the slower recovery was not isolated.

The FVF repair (section 5, attempt 7) brought the transistors' settling at ss_cold from 123.6 to
77.1 ns. The model of attempt 5, fitted again at each corner, then gave 5.9, 18.4, 10.8 and 6.6 %
at tt, ss_cold, ss_hot and ff_cold. At ss_cold the transistors overshoot a rising step by 49 mV and
decay from it without ringing, while the model overshoots by 78 mV and swings 1.3 mV below the
final value, which it leaves about 14 ns later. A 20 mV step at 1.6 V, run by hand on both with the
same source and load, settles alike (the two stay within 0.05 mV of each other from 30 ns on), so
the difference lies in the large-signal path and not in the dip of the transconductance near
70 MHz. The drive step shows it. On the return from 0.6 V the transistors' output current falls
from 905 to 109 uA within 2 ns, where the model, through its third pole at 104 MHz, still gives
322 uA. On the sourcing step the transistors' current rises slowly for 15 ns and then sharply,
as the gate G of the shunt that turns on moves faster and faster, where the model's rises evenly.
On the sinking step the transistors' current takes about 100 uA within 3 ns and then rises at an
even pace.

Attempt 9 fits the drive step within 19.8, 22.7, 18.0 and 25.9 uA rms at tt, ss_cold, ss_hot and
ff_cold, against 26.6, 29.5, 22.6 and 33.0 uA for attempt 5. At ss_cold its rising step stays
within 50 mV of the transistors' until it crosses the final value, but overshoots by 23 mV against
49 mV and decays more slowly. ksr_snk comes out below 0.001 at every corner. i3 runs to the ends
of its range (1 uA at tt, ss_cold and ff_cold, 100 mA at ss_hot), because the return in the drive
step is as fast as its 2 ns input edge, so the drive step does not pin it down. The settling
figure depends on it. By hand, i3 of 10 uA gives 3.7 % at ss_cold and 11.6 % at ff_cold, and
100 uA gives 19.2 % and 8.3 %.

The least margin is now at ss_cold and ss_hot. At ss_hot the model settles a rising step in
159.7 ns, where the transistors take 184.9 ns. A run of the transistors by hand with v(in) saved
shows their input node swinging by tens of mV about its final value (+54 mV 25 ns after the edge,
-18 mV 45 ns after it). Their output overshoots by 22.5 mV and decays with about 27 ns, while the
model's output approaches from below. The model's input charge follows S as the lower input plus
the drive, which leaves out these swings.

On the extracted core of the eighth release, the model of attempt 9 gave 4.2, 7.6, 16.7 and
11.6 % at tt, ss_cold, ss_hot and ff_cold (``signoff sim signoff/lazslew.toml model`` at each
corner), and the row missed at ss_hot. The fit was made well posed rather than tuned
(failure 48). Attempt 10 was refitted by hand on the records of that run; attempt 11 is the bench
as committed.

.. list-table::
   :header-rows: 1
   :widths: 6 46 12 12 12 12

   * - No.
     - Change
     - tt (%)
     - ss_cold (%)
     - ss_hot (%)
     - ff_cold (%)
   * - 10
     - Attempt 9 without i3 and ksr_snk, which the data did not fix (i3 at or near an end of its
       range at every corner, ksr_snk at 0.007 or less).
     - 4.2
     - 2.3
     - 16.6
     - 11.3
   * - 11
     - Attempt 10 with tau_off fitted to two ramps at the ends of the range: inp and out held at
       0.45 or 1.55 V, inm stepped 0.6 V inwards and brought back at 60 V/us, the slew rates and
       ksr_src kept from the mid-range step. Kept.
     - 4.3
     - 5.1
     - 4.2
     - 10.9

In attempt 11, tau_off is 1.85 ns at ss_hot against 1.19 ns from the mid-range step, because the
transistors at 1.55 V let go about 1 ns later. At ff_cold the ramps ask for a fall-back faster
than the fit's lower bound of 0.3 ns, which the model's 0.1 ns grid holds, so tau_off sits at that
bound there; the mid-range step gave 0.36 ns (attempt 10, 11.3 %). The row is met at every
corner; the figures of attempt 11 are those of the CI run of ``make test`` on a clean clone. Whether a rerun of the bench on another machine
reproduces every card to 1 % was not checked here.

5. FVF margin in the class AB state (fvf_stability)
---------------------------------------------------

The locked row asks for 45 deg on each FVF loop. Since the fvf bench opens the loops at 0.1 and
0.3 V of differential input as well as at balance, the fourth release misses it at ff_cold
(failure 28). Each attempt ran ``signoff sim`` of fvf at ff_cold, and of settle and acquire at
ss_hot, on a scratch copy of signoff/lazslew.toml whose lazslew_core is the extracted netlist of
the fourth release with the change edited in, unless it says drawn. The margin is the least of
the states with 0.3 V of differential input. Settling is the settle row at ss_hot, 180.5 ns
before any change, and acquisition the function row at ss_hot, 130.0 ns before any change.

.. list-table::
   :header-rows: 1
   :widths: 6 46 14 17 17

   * - No.
     - Change
     - Margin (deg)
     - Settling (ns)
     - Acquisition (ns)
   * - 0
     - None (fourth release).
     - 10.8
     - 180.5
     - 130.0
   * - 1
     - 10 kOhm in series with C5 and C6, for a zero near the crossover.
     - 14.8
     - not run
     - not run
   * - 2
     - 50 fF from S to each G.
     - 57.2
     - 215.4
     - 161.0
   * - 3
     - 50 fF from each X node to its G.
     - 53.0
     - 202.7
     - 155.8
   * - 4
     - Fold devices M13 to M20 at 0.5u lengths, same W/L.
     - 40.7
     - 178.8
     - 139.4
   * - 5
     - Attempt 4 with 10 fF from each X node to its G.
     - 53.1
     - 184.7
     - 136.2
   * - 6
     - Attempt 5 drawn (C7 and C8 between the X and G trunks) and extracted.
     - 52.3
     - 186.2
     - 135.8
   * - 7
     - Attempt 6 with the cross-coupled sink caps M39 and M40 at 3u (section 6, attempt 2). Kept.
     - 52.0
     - 184.8
     - 139.0

Attempt 7 is the circuit of this release. Its figures at every corner, from the release run, are
in the datasheet. The settling row at ss_hot moved from 180.5 to 184.8 ns, which the low-power
mode will have to absorb, and the closed-switch full-step overshoot at ff_cold fell from 13.6 to
7.9 %.

6. Full-step overshoot, switch open (open_step_overshoot)
---------------------------------------------------------

The project row holds the overshoot of the full-range steps of the acquire bench, with Cc alone on
the output, to 10 % of the step at every corner. Attempts 1 to 4 ran ``signoff sim`` of settle,
acquire and iq on a scratch copy of signoff/lazslew.toml whose lazslew_core is the extracted netlist
of section 5, attempt 6, with the change edited in. They aimed at the takeover of the idle FVF,
which failure 31 first gave as the cause.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 12 12 18

   * - No.
     - Change
     - ff_cold (%)
     - ss_hot (%)
     - tt (%)
     - Other effect
   * - 0
     - Fourth release, before the FVF repair.
     - 14.8
     - 9.3
     - not run
     - FVF margin 10.8 deg
   * - 1
     - Section 5, attempt 6, without the X to G capacitors.
     - 18.7
     - 11.2
     - 10.6
     - FVF margin 40.7 deg before drawing
   * - 2
     - Cross-coupled sink caps M39 and M40 at 3u, near 15 uA, so that the idle G falls faster.
       Kept.
     - 17.1
     - 11.3
     - 11.8
     - closed-switch overshoot 7.9 % at ff_cold
   * - 3
     - Sink caps at 4u, near 20 uA.
     - 14.5
     - 12.1
     - not run
     - acquisition at ss_hot 140.6 ns
   * - 4
     - Clamp reference M28 at 1u, so that the idle shunt keeps about 20 uA.
     - 22.3
     - 10.0
     - 11.9
     - supply 85.8 uA at tt

No change brings every corner under 10 %. A stronger pull on the idle G shortens the flat top at
ff_cold but lets ss_hot ring more, and a lower clamp level takes the supply to the edge of its row.

The waveforms of the seventh release at ff_cold then showed that most of the overshoot is not the
flat top. 188 of the 209 mV build up within 2.1 ns of the crossing, while the gate line d of M7
and M8 (about 1 pF) is recharged by M7's own falling current only (failure 31, corrected). With the
switch open, M9 sits in deep triode during the boost and its current is set by M9C and the slow
ncas node, so it does not fall while b comes down from 2.43 V to 1.45 V, and a current comparator
sees M7 outrun M9 only about 0.35 ns before the crossing. An ideal 1 mA pull-up on d, stopped at
its rest level, reaches 8 % at ff_cold only if it turns on within about 0.2 ns of the crossing.
Attempts 5 to 7 turn d off with devices that are off at rest, and ran ``signoff sim`` of acquire,
acquire_lp and settle on scratch copies of the extracted core of the seventh release with the
devices added. Any trigger that fires that early also fires at the end of a closed-switch slew,
where b falls from its boost in the same way, and a probe that tells the open switch from the
closed one (attempt 7) slows the low-power settling past its rows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 12 12 18

   * - No.
     - Change
     - ff_cold (%)
     - ss_cold (%)
     - tt (%)
     - Other effect
   * - 5
     - Armed comparator of M7 against M9 and a switched 64u/0.4u pull-up on d.
     - 8.61
     - 8.12
     - 5.75
     - closed-switch slew 31.6 V/us at ss_hot; 10.8 % at ff_cold on the eighth release
   * - 6
     - Current comparator with an offset sink, one inverter to the same pull-up.
     - 13.01
     - 14.73
     - 8.08
     - fires partly in the closed-switch slew
   * - 7
     - Attempt 5 with an open-switch veto from a 200 fF probe on out.
     - 7.59
     - 6.92
     - 4.71
     - settle_lp 560 ns at ff_cold, acquire_lp open-switch settling up to 701 ns

The eighth release lowers each X node by a resistor drop (section 7, attempt 4), and the
open-switch overshoot rose to 25.7 % at ff_cold, 19.6 % at ss_cold, 15.0 % at tt and 11.8 % at ss_hot
on its extracted core (failure 46). No turn-off was kept, so the row stands as out of reach with its
best figure of this release. Attempts 5, 6 and 7 are written out in doc/attempts/, and the row names
them under out_of_reach.

7. Follower window (fvf_window)
-------------------------------

The plan's sizing target asks for 0.25 V between the drain-source voltage of the follower M3 and
its saturation voltage at in = 0.4 V, at every corner. The fvf bench prints it as fvf.window_v
from the operating point of the balanced state at in = 0.4 V, and a project row holds it. ss_hot
is the corner that misses. Attempts 1 to 3 ran ``signoff sim ... fvf --schematic`` at ss_hot and
ff_cold on a scratch copy of the circuits of section 5, attempt 6, with the change made there.

.. list-table::
   :header-rows: 1
   :widths: 6 46 16 32

   * - No.
     - Change
     - Window at ss_hot (V)
     - FVF margin at ff_cold, schematic (deg)
   * - 0
     - Section 5, attempt 6 (fold devices at 0.5u).
     - 0.038
     - 69.9
   * - 1
     - X diodes M13 and M14 twice as wide, with M15, M16, M23 and M24, which mirror them.
     - 0.112
     - 71.7
   * - 2
     - Four times as wide.
     - 0.161
     - 53.8
   * - 3
     - Eight times as wide.
     - 0.198
     - 51.5

Even eight times the width leaves the window short of 0.25 V, and on the extracted core the
margin would fall by the 18 to 22 deg that the wiring of the fold nodes costs. Failure 10 also
showed the folds latching once the diodes and their cross-coupled sinks grew tenfold.

The window at in = 0.4 V is 0.4 V + abs(Vtp3) - VGS13 whatever the sizes, so the eighth release
puts each X node a fixed drop below the gate line of its sink (yp and ym), which M15, M16, M23 and
M24 share. The drop is a current from the sink line through an rppd resistor, so it follows
neither threshold. Its bounds are about 0.21 V (the window at the sf_hot crossing with M13 at 2.1u)
and VGS13 - VDSAT13 - 0.1 V, which binds at the ff_hot crossing (0.374 V there, 0.491 V at fs_cold).
The runs below are ``signoff sim`` of fvf on scratch copies of signoff/lazslew.toml whose
lazslew_core is the extracted core of the seventh release with the change edited in, unless they
say drawn. The margin is the least of the fvf bench, which now opens the sink lines too.

.. list-table::
   :header-rows: 1
   :widths: 6 46 16 32

   * - No.
     - Change
     - Window at sf_hot (V)
     - Other effect
   * - 4
     - 0.9 uA from 1u/16u sink units through 620 um of 0.5u rppd, 96 fF across it, M13 and M14 at
       2.1u, C7 and C8 at 19 fF.
     - 0.301
     - FVF margin 52.3 deg at ff_cold; settle at ff_cold 141.6 ns against 110.2 ns
   * - 5
     - 1.25 uA from 1u/4u sink units through 432 um, drawn and extracted. Kept.
     - 0.291
     - FVF margin 61.9 deg at ff_cold; X sink window 0.159 V at ff_hot

Before attempt 4, hand runs of the fvf decks on the edited copies gave 31.7 deg at ff_hot for
0.6 uA through 1000 um with a 50 fF bypass, 6.8 deg without a bypass (the sink rang against the
resistor's own capacitance), and an S loop that fell below unity gain at balance in low-power mode
at ff_cold when M13 carried the drop current itself without a sink at X. The window of attempt 5 is
met at every corner and crossing in normal mode (least 0.291 V at sf_hot and 0.358 V at ss_hot
in the crossings record and the CI run of the release), so fvf_window no longer names records under
out_of_reach. With lp high it is 0.221 V at sf_hot and 0.288 V at ss_hot, which no row holds: the
drop current is a sink unit, which falls to about 0.65 with lp high, and the drop with it. No
attempt was made on it, because the low-power share that sets it is chosen anew in release 9; it
stands in signoff/pending as fvf_window_lp. The window at each corner is in the datasheet.

8. Full-step overshoot with the switch open, low-power mode (open_step_overshoot_lp)
------------------------------------------------------------------------------------

The row holds the overshoot of the full-range steps of acquire_lp, with Cc alone on the output, to
10 % of the step at every corner. Attempts 1 to 3 took the cause that failure 31 first gave (the
idle FVF takes over late at the end of a step), and since the core is the same in both modes, the
only change at hand was the share of the current, which the second diode XMB8 sets. Each of them
ran ``signoff sim`` of acquire_lp at ff_cold, the corner that misses, on a scratch copy of
signoff/lazslew.toml with lazslew_bias from its schematic and the extracted core, with XMB8 edited.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - No.
     - Change
     - ff_cold (%)
     - Other effect
   * - 1
     - Released bias block, XMB8 at 0.53u, sinks at about 0.65 (extracted bias block, the
       release run).
     - 13.3
     - thd_lp -70.36 dBc at ss_hot, with little margin
   * - 2
     - XMB8 at 0.75u, sinks at about 0.57.
     - 11.8
     - thd_lp misses, since 0.6 gave -69.3 dBc at ss_hot (failure 36)
   * - 3
     - XMB8 at 1.0u, sinks at about 0.5.
     - 10.5
     - low-power sink 0.63 uA at ff_cold, outside bias_sink_lp_current, and thd_lp misses

The overshoot falls with the current, but even half the current leaves it above 10 %, and every
share below 0.65 loses thd_lp at ss_hot.

Attempts 4 to 6 are the turn-off paths of section 6, attempts 5 to 7, with lp held high, against
the cause that section 6 gives (the source mirror's gate line d turns off late).

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 14 26

   * - No.
     - Change
     - ff_cold (%)
     - ss_cold (%)
     - Other effect
   * - 4
     - Section 6, attempt 5.
     - 8.36
     - 7.50
     - 9.6 and 8.5 % on the eighth release; normal-mode slew 31.6 V/us
   * - 5
     - Section 6, attempt 6.
     - 9.8
     - 10.9
     - normal mode misses at ss_cold and ff_cold
   * - 6
     - Section 6, attempt 7.
     - 7.24
     - 6.26
     - settle_lp 560 ns at ff_cold

On the extracted core of the eighth release the row reads 18.0 % at ff_cold and 13.5 % at ss_cold,
for the reason of section 6. Attempts 4, 5 and 6 are written out in doc/attempts/, and the row
names them under out_of_reach.

9. Low-power THD at the crossings (thd_lp)
------------------------------------------

thd_lp is met at the lock's corners, but was -68.15 dBc at the fs_hot crossing (fs, 3.0 V, 85 C,
rppd bcs, cap_cmim wcs) and -69.37 dBc at sf_hot. Failure 44 gives the cause. No row holds these
crossings yet, and the attempts are kept because the fix moved the clamps, which also set the
open-switch overshoot. Each attempt is a hand run of the thd_lp deck at fs_hot, or ``signoff sim``
of thd_lp and acquire (``--samples 0``), on scratch copies of signoff/lazslew.toml whose
lazslew_core is the extracted core of the seventh release with the change edited in.

.. list-table::
   :header-rows: 1
   :widths: 6 46 16 32

   * - No.
     - Change
     - thd_lp at fs_hot (dBc)
     - Other effect
   * - 1
     - Fixed sinks M21 and M22 removed.
     - -58.2
     - operating point collapses, supply 30 uA
   * - 2
     - As 1, clamps M25 and M26 at 4u.
     - -65.6
     - third harmonic -75.8 dBc, second -66.0 dBc
   * - 3
     - PMOS bridge 4u/0.5u from gp to gm with its gate on vcl, clamps at 0.5u, M21 and M22 at 1.55u.
     - -75.6
     - closed-switch slew 6.7 V/us at ss_hot, settle_lp 725 ns at ss_hot
   * - 4
     - NMOS diode pair from gp and gm to a tail of three sink units, M21 and M22 removed, clamps
       at 0.65u.
     - -74.8
     - open-switch overshoot 30.2 % at ff_cold
   * - 5
     - Tail of two units, M21 and M22 at 1u/8u, clamps at 0.35u.
     - not run
     - open-switch overshoot 23.9 % at ff_cold
   * - 6
     - Diode pair 8u/1u on a tail of one unit, M21 and M22 kept, clamps at 0.5u.
     - -73.8
     - open-switch overshoot 20.5 % at ff_cold
   * - 7
     - Diode pair 4u/0.5u, otherwise as 6.
     - -73.9
     - open-switch overshoot 18.2 % at ff_cold
   * - 8
     - Diode pair 2u/1u, otherwise as 6. Kept.
     - -73.2
     - open-switch overshoot 17.8 % at ff_cold against 17.4 %

Attempt 8 gave -76.9 dBc at ss_hot and -74.7 dBc at sf_hot on the seventh release, and -75.2 dBc at
ss_hot with the low-power share at 0.6 (XMB8 at 0.655u in a scratch copy of the extracted bias).
Under mismatch thd_lp still spreads at fs_hot on the seventh release: ten samples of a scratch row
gave -79.7 to -67.2 dBc, against -73.7 to -60.8 dBc before. The fold devices M13, M15, M17 and M19
set the follower current of each side in weak inversion, and the kit's mismatch parameters give
their ratio a sigma near 47 % at the sizes of that release.
