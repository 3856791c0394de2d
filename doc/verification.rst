lazslew verification
====================

lazslew is verified by the sign-off command ``signoff`` on four configurations, by the pytest
cases of the measurement code, and by studies outside CI whose records are kept in doc/. This page
gives the targets, the configurations, the planted faults and the simulation settings. The figures
themselves are in the datasheet and in the generated records that it includes.

1. Targets
----------

The make targets are given in the table below. ``make`` and ``make test`` are the two that CI and a
fresh machine need.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target
     - What it does
   * - ``make``
     - creates build/venv, draws the three cells and the abstract, runs the acquisition and settling
       benches at tt into build/main/, and plots both into build/main/acquire_settle_tt.png
   * - ``make test``
     - runs the pytest cases, then ``signoff run`` on every configuration in signoff/
   * - ``make layout``
     - builds build/gds/lazslew_core.gds, build/gds/lazslew_bias.gds, build/gds/lazslew.gds and
       build/lef/lazslew.lef from the scripts in layout/
   * - ``make model``
     - compiles model/lazslew.va with OpenVAF into build/model/lazslew.osdi
   * - ``make characteristics``
     - writes the generated tables of the datasheet (characteristics.rst, timing.rst, modes.rst,
       model.rst, pins.rst, cell.rst) and the results table of the README from the last ``signoff run`` of
       each configuration
   * - ``make plots``
     - redraws the datasheet's plots of settling, loop gain, noise, acquisition, wake-up and layout
   * - ``make crossings``
     - runs the short benches at the crossings into doc/crossings.rst, the fvf bench with its
       probes at S and on the sink lines, and thd in both modes at the hot sf and fs crossings with
       the passives of ss_hot
   * - ``make fft``, ``make inl``
     - fit the model at tt, ss_hot and ff_cold and run the long records into doc/long_records.rst
   * - ``make wiring``
     - extracts the core and writes its wiring against the budget into doc/wiring.rst
   * - ``make wellcap``
     - runs the FVF, settle and acquire benches with the nwell capacitance of S added, into
       doc/well_cap.rst
   * - ``make budget``, ``make tolerance``
     - print the error budget and sizing targets, and rerun settle, acquire and thd at ten times
       tighter tolerances into doc/tolerance.rst

The CI job .ci/run checks that the tools are on the machine, builds the layout and runs
``make test``, then prints signoff/pending and its own wall time.

2. Configurations
-----------------

Each configuration is judged by ``signoff run``, whose last line is the verdict. Only SIGNOFF PASS
is signed off, and SIGNOFF OPEN means that everything that failed stands in signoff/pending. The
configurations are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Configuration
     - What it judges
   * - signoff/lazslew.toml
     - every row of the specification and the project rows at the four corners of the lock, on
       lazslew_core and lazslew_bias as extracted from their GDS, with the locked limits of
       signoff/lazslew.limits.toml, and its planted faults. The low-power rows (suffix _lp) run the
       same benches with lp held high, each through a short deck of its own that includes the
       bench's body (benches/\*_body.spice) and sets lp
   * - signoff/lazslew_top.toml
     - DRC, LVS and the abstract check of the whole cell, and the acquisition on the extracted whole
       cell at tt, ss_hot and ff_cold
   * - signoff/lazslew_core.toml
     - DRC and LVS of the core, and the open-switch phase margin of the core alone with nbias from
       a kit NMOS diode
   * - signoff/lazslew_bias.toml
     - DRC and LVS of the bias block, and the current that a kit 1u/4u NMOS draws from nbias with lp
       low and with lp high

3. Planted faults
-----------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project. It
must make the named check fail, and the sign-off fails if it does not. A fault on a drawn block
patches its schematic and its layout script alike, or a schematic from which the script takes its
sizes, and is built with ``make layout``, because every bench simulates the extracted netlist. The
faults are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Patch
     - Slip
     - Caught by
   * - narrow_sink_diode.patch
     - The diode of the sink gate line in lazslew_bias is 0.3 um wide in place of 1 um in the
       schematic, from which the layout script takes it, so every 1u/4u sink carries about three
       times its current.
     - supply_current
   * - lp_switch_on_pd.patch
     - The gate of the low-power switch XMB9 is on pd in place of lp, in the schematic and the
       layout script alike, so the low-power mode never engages.
     - supply_current_lp
   * - small_cc.patch
     - Cc is entered with a length of 5.66 um in place of 56.6 um in the schematic, from which the
       layout script takes it, so the core is drawn with 0.38 pF.
     - phase_margin_open
   * - no_vcl_pullup.patch
     - The pull-up M45 of the clamp level vcl is left out, in the schematic and the layout script
       alike. In power-down vcl then rises only through the clamp reference diodes, and the
       clamps conduct from the G pull-ups.
     - power_down_current
   * - layout_m24_gate.patch
     - The gate of the cross-coupled sink M24 is drawn onto ym in place of yp.
     - LVS of signoff/lazslew_core.toml
   * - layout_mb7_gate.patch
     - The gate of the pull-down XMB7 is drawn onto ibias in place of pd.
     - LVS of signoff/lazslew_bias.toml
   * - nbias_wrong_track.patch
     - The top cell joins nbias of the bias block to the gp track of the core, next to the nbias
       track.
     - LVS of signoff/lazslew_top.toml

The Cc fault moves the model. Fitted at tt on the patched copy, cout fell from 3.90 pF to 0.47 pF,
the open-loop unity-gain frequency gm/(2 pi cout) rose from 13.8 MHz to 114.7 MHz, and the output
noise of the transistors rose from 67.5 to 90.9 uVrms (``signoff sim signoff/lazslew.toml model
--corner tt`` on a scratch copy with the patch applied, on the extracted core of the third release). Without
the vcl pull-up the power-down current at ss_cold was 22.3 uA, and three of the four corners
exceeded 1 uA (``signoff run signoff/lazslew.toml --only faults`` of the fifth release, extracted
core).

4. Missed rows
--------------

A row that is missed after three recorded attempts stands in signoff/pending with its best figure,
marked out of reach in its configuration, and is still run and printed. The attempts are recorded
in doc/attempts.rst, one section a row, and the records of each attempt that was run are in
doc/attempts/. signoff/pending also holds the items that signoff cannot judge, each with its reason
and the own check that stands in for it (kit_rules and s_well_capacitance), and the planted fault
of a turn-off path of the source mirror (turn_off_fault), which is not built because no such path
is kept in the core.

5. Simulation settings
----------------------

Junction areas are non-zero in every simulated netlist. On the schematic the kit's sg13_hv wrapper
computes as, ad, ps and pd from w and ng when they are left at 0, which was checked once in the
first release by printing them from the operating point at tt. The extracted netlists carry
Magic's own areas and perimeters on every device. The rppd resistors make thermal noise in .noise,
and R1 and R2 appeared among the device contributions of a hand run of the noise bench at tt with
per-device output in the first release. The noise figure is an estimate from .noise at out, with the
10 kOhm source resistor noiseless.

The offset, settle and thd benches draw their 30 samples from the kit's mismatch models with fixed
seeds. The settle, acquire, thd and step benches use reltol 1e-6. The loop bench allows 500 Newton
steps for its operating point (itl1), since with the switch open the op of the core drawn with the
small Cc of its planted fault did not converge within the default 100 at ff_cold (failure 47). doc/tolerance.rst records the run
at ten times tighter tolerances, made on the first release's schematic and not repeated on this
circuit.
