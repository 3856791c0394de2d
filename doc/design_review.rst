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

The findings that the first review checked and found sound (polarity, output charge, error budget,
time constants, WTA distortion, closed-switch zero, offset budget, power-up, kickback and run time)
needed no change. Power-up gained a project row, power_up, because the cross-coupled sinks of S1
could in principle hold both shunts on (doc/failures.rst, failure 10).
