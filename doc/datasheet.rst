lazslew datasheet
=================

Unity-gain input buffer for a 10-bit SAR ADC, IHP SG13G2, sg13_hv devices, 3.0 to 3.6 V.

1. Description
--------------

lazslew takes a 0.4 to 1.6 V signal from a 10 kOhm source and drives the 4 pF sampling capacitor of
the ADC through a transmission-gate switch. A full-range step settles to half an LSB (0.59 mV) in
500 ns at a supply current below 90 uA. The amplifier is a single-stage OTA with a winner-take-all
class AB input stage. Two flipped voltage followers (FVF) hold the common source S of the PMOS input
pair at the larger input plus a fixed shift, so the device with the lower gate takes the whole step
current. Each FVF is folded through an NMOS diode and a mirror pair, which keeps the followers
saturated over the input range on a 3.0 V supply. The fold's input X sits a fixed drop below the
gate line of its sink: one sink unit's current (1.25 uA in normal mode), fed into the line by a
PMOS copy and taken back out of X by a sink unit, flows through a 432 um rppd resistor bypassed by
a cmim capacitor. The drop (about 0.28 V by hand calculation, the sizing note of R3) does not
track the PMOS threshold, so the follower keeps its window at in = 0.4 V at every corner and
crossing in normal mode (section 4 and section 9). An NMOS diode pair from each shunt gate G to a common tail hands the
current over smoothly near balance, where the clamps alone bent the transfer, which keeps the
low-power mode linear. A 10 fF capacitor from each fold's input X to
its shunt gate G leads the fold at high frequency, so each FVF loop stays stable in the class AB
state, where the clamp of the winning G lets go and the loop gain rises. Two rppd resistors
between the load nodes give local common-mode feedback, so a differential load current is multiplied into the output mirrors.
The output mirrors carry a cascode whose gate rises with the branch current, and Cc of 3.8 pF at the
output sets the dominant pole. The bias comes from a 5 uA reference. The buffer has no self-biased
loop and needs no start-up circuit. A low-power mode (lp high) cuts every bias current of the core
to about 0.65 for conversion at up to 1 MS/s (section 8). lazslew is delivered as one drawn cell with its pins on the
cell edge and a LEF abstract (section 13).

The block diagram is shown below. The switch and the 4 pF capacitor belong to the testbench and to
the ADC, not to lazslew.

::

                 ibias (5 uA)    pd (to bias and core), lp (to bias)
                   |
             +-------------+ nbias
             | lazslew_bias|----------------------------+
             +-------------+                            |
                                                        v
   in ----> inp +-------------+  a, b  +--------------+  +----------------+
                | lazslew_wta |------->| lazslew_load |->| lazslew_mirror |--+--> out
          +-> inm | M1-M6, FVF |        | M10 M11 R1 R2 |  | M7-M9 M12, Cc  |  |
          |     +-------------+        +--------------+  +----------------+  |
          |                         lazslew_core                               |
          +--------------------------------------------------------------------+

2. Pins
-------

The top level lazslew has the pins below, on the edge of the drawn cell. inm of the core is tied to
out inside lazslew. The reference into ibias comes from a source tied to vdd and is switched off
with pd, and pd is a level with real edges (section 7).

.. include:: pins.rst

The drawn core lazslew_core has the pins vdd, vss, inp, inm, out, nbias and pd, where nbias is the
sink gate line from lazslew_bias and pd is the power-down input of the top level.

3. Operating conditions
-----------------------

Every figure of section 4 holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply voltage vdd (V)
     - 3.0
     - 3.3
     - 3.6
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Input range (V)
     - 0.4
     -
     - 1.6
   * - Reference current into ibias (uA)
     -
     - 5
     -
   * - Source resistance (kOhm)
     -
     - 10
     -
   * - Load, through the switch (pF): the kit's cap_cmim, 51.6 um square, at each corner's
       capacitor setting, as every bench that loads 4 pF draws it
     -
     - 4
     -
   * - Switch on-resistance over the input range (Ohm)
     -
     -
     - 300

A multiplexer channel may hold the input at 0 V or at vdd before a conversion. Nothing latches,
and the return into the range is held by the overload_recovery row. While the input sits at a
rail, the input pair pushes the pin beyond that rail through the source resistance, and with the
input at 0 V the supply current rises above its figure at rest (at some corners above 90 uA).
With the input at vdd the supply falls far below its figure at rest, because the shunts and the
pair are cut off. On the return into the range the input node is kicked beyond the new source level by more
than the input_kick row allows inside the range. The pin levels, the supply at either rail and
the kick at each corner are given in the per-corner table of section 4.

The 5 uA reference must be within 20 % of its value. With 4 uA the settling stays within the
settling_reference_low row, and with 6 uA the supply at rest rises as given in the per-corner
table of section 4. Ripple on vdd reaches the capacitor attenuated as the rows psrr_10khz and
psrr_1mhz give, with the ripple on the buffer's supply alone.

Four corners are judged, each with the kit's corner libraries. tt is typical at 3.3 V and 27 C.
ss_cold is slow at 3.0 V and -40 C with rppd and cap_cmim at wcs. ss_hot is slow at 3.0 V and 85 C
with rppd at bcs and cap_cmim at wcs. ff_cold is fast at 3.6 V and -40 C with rppd at wcs and
cap_cmim at bcs.

4. Electrical characteristics
-----------------------------

The table below is generated by ``make characteristics`` (doc/characteristics.py) from the last
sign-off run of each configuration and gives the worst figure of every row with its corner. The
view of signoff/lazslew.toml is lazslew_core and lazslew_bias, each extracted by Magic from its
GDS. signoff/lazslew_top.toml simulates the whole cell extracted from build/gds/lazslew.gds, so
that the wiring between the two blocks is simulated too. Rows marked stretch gate nothing.

.. include:: characteristics.rst

The input offset row is judged on the extracted core with 30 fixed-seed mismatch samples at tt.
The kit draws its w and l mismatch terms once for each instance, and the extraction writes every
finger as an instance of its own, so these terms average out on the extracted core and the sigma
there is lower than on the schematic.

The slew rate misses its limit of 60 V/us at ss_hot on the falling edge. Near the end of that edge
M12 and M12C are both in triode with the output below 0.7 V. The thirteen attempts on it are
recorded in doc/attempts.rst, section 1, the last three with a stronger sink drive on the core of
this release, and the row stands in signoff/pending.

The fvf bench opens both FVF loops with a probe at S in fifteen states: balanced, and with 0.1 V
and 0.3 V of differential input either way, at in = 0.4, 1.0 and 1.6 V, with the pair kept inside
the input range. It also opens the inner loop of each level shift, from the sink line to X, and
takes the lower of the two margins. The least margin is judged by fvf_stability. The same bench
reads the follower's drain-source voltage over its saturation voltage at in = 0.4 V (fvf_window,
at least 0.25 V) and the X sink's drain-source voltage over its saturation voltage there
(fvf_sink_window, at least 0.1 V). Both are met at every corner since the X nodes sit a fixed
resistor drop below the sink lines (doc/attempts.rst, section 7).

The overshoot row of the specification takes a 20 mV step at mid-range (0.99 to 1.01 V and back)
with the switch closed onto 4 pF. The overshoot of the full-range steps is held to 10 % of the step
with the switch closed (full_step_overshoot) and with the switch open (open_step_overshoot). With
the switch open, Cc alone loads the output. The class AB current then carries the output past its
target, most at ff_cold, because the gate line d of the source mirror is recharged only by the
falling current of its own diode and lets go about 2 ns late. open_step_overshoot is missed at every
corner and stands as out of reach, since each turn-off path of d that was tried cost more slew or
margin than it saved (doc/attempts.rst, section 6, and doc/failures.rst, failures 31 and 46). In the
SAR sequence this overshoot happens while the switch is open, and acquisition after the switch
closes stays within its row.

The settling of a full step on the capacitor at ss_hot, its slowest corner, is shown below
(``signoff sim signoff/lazslew.toml settle --corner ss_hot --samples 0``, extracted core and bias).

.. image:: settle_ss_hot.png
   :alt: Settling of a 0.4 to 1.6 V step and back at ss_hot

The loop gain with the switch closed and open at ff_cold, where the margins are least, is shown
below (``signoff sim signoff/lazslew.toml loop --corner ff_cold``, extracted core and bias).

.. image:: loop_ff_cold.png
   :alt: Loop gain with the switch closed and open at ff_cold

The output noise density at tt is shown below (``signoff sim signoff/lazslew.toml noise --corner
tt``, extracted core and bias). The figure is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The 10 kOhm source resistor is noiseless.

.. image:: noise_tt.png
   :alt: Output noise density at tt

The acquisition of a SAR cycle at tt is shown below (``signoff sim signoff/lazslew.toml acquire
--corner tt``, extracted core and bias).

.. image:: acquire_tt.png
   :alt: Acquisition at tt

5. Supply current and charge per step
-------------------------------------

The supply current at rest and the charge drawn from vdd above rest for a full-range step are given
in the per-corner table of section 4. Both come from the settle bench (``--charge`` of its post
script, reading i(vdd) over each 1 us window), in the run of section 4, extracted core and bias. The
reference current is not counted. The charge is that of the larger of the two edges. The 4 pF load
and the output capacitance alone take about 9.5 pC for 1.2 V at tt, and the rest is the class AB
current of the input stage and the folds.

6. Input kickback
-----------------

The input node moves away from the source level while the buffer slews, because the gates of the
input pair are charged against S through the 10 kOhm source. The per-corner table of section 4
gives the largest excursion after an edge, including the switch closing onto the held charge, and
the charge that it carries into the source, from the acquire bench in the run of section 4,
extracted core and bias. The excursion is counted on either side of the settled source level, not
only beyond it, from the moment the input node first comes within 1 mV of that level.

7. Power-down
-------------

pd (active high) powers the buffer down. It is a level from the 3.3 V domain with real edges, and
no logic is added, since the wake-up is defined by the circuit. The owner of the reference switches
the 5 uA into ibias off with pd. While pd is high, the pull-downs XMB6 and XMB7 of lazslew_bias hold
ibias and nbias at vss, so every sink of the core is off, and an inverter in the core (MI1, MI2)
turns on the PMOS pull-ups of both shunt gates (M43, M44), of the clamp level vcl (M45) and of the
mirror gate d (M37). The shunts and the output mirror are then off, every gate sits at a rail or on
a diode, and out is high impedance. vcl has its own pull-up because the clamps from G to vss would
otherwise conduct from the G pull-ups for milliseconds at the cold corners, while vcl rises through
two diodes in subthreshold.

The power-down figures are given in the per-corner table of section 4, from its run, extracted
core. The supply current is read 10 us and 1 ms after pd rises from normal operation, with in at
0.4, 1.0 and 1.6 V and the switch opened 100 ns before, and the worst level is given. The output
level is that of out 1 ms after entry, with the switch open. The entry time runs from pd crossing
half its swing to the last time the supply falls under 1 uA. The wake-up bench starts from 1 ms of
power-down with the switch closed onto 4 pF that holds the other end of the range (1.6 V for
in = 0.4 and 1.0 V, 0.4 V for in = 1.6 V). It gives the time from pd falling until the capacitor
stays within 0.59 mV of its own final value, read in the last 20 ns of a 10.5 us record, and the
supply current 10 us after pd falls. The mode changes are pd asserted 15 ns into a rising and into
a falling full step and held for 20 us, and a pd pulse of 100 ns at rest (in = 1.0 V) and 15 ns
into a rising step.

The current in power-down is leakage, largest 10 us after entry. The current 10 us after wake-up
equals the supply current at rest of section 5 at every corner, so the buffer returns to its normal operating point and not to the second stable state of
the folds (both shunts on, milliamps of supply). The latch_release row starts the buffer from that
state, by a nodeset for the operating point and by an initial condition for a 20 us transient, and
the supply returns to its figure at rest at the four corners.

The wake-up at ss_hot, the slowest corner, is shown below (``signoff sim signoff/lazslew.toml
wake --corner ss_hot``, doc/plots.py). The output holds while the bias line, the gates and the
clamp level come up, then slews across the range.

.. image:: wake_ss_hot.png
   :alt: Wake-up at ss_hot

The Verilog-A model of section 11 has no power-down mode. Its pd pin is not connected.

7.1 Supply sequencing and pd timing
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

lazslew needs no order between its supply and its inputs beyond the one below, which the MCU
follows at reset and which the sequence bench runs from 0 V on every node.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Time
     - Event
   * - 0
     - vdd rises with pd held high. The buffer draws leakage only.
   * - 10 us
     - The 5 uA reference into ibias is switched on.
   * - 20 us
     - pd falls. The buffer wakes up and settles onto its normal operating point.
   * - 30 us
     - The supply is at its figure at rest (reset_sequence row, at most 90 uA).

pd may then be raised between conversions and lowered before the next one. The first acquisition
must not start before the wake-up time of the table below has passed, and the reference should be
switched off together with pd, since the pull-down on ibias otherwise carries it. The times and
currents around pd are given in the table below.

.. include:: timing.rst

8. Low-power mode
-----------------

lp (active high) selects the low-power mode, in which every bias current of the core falls to
about 0.65 of its normal value. The mode serves conversion at up to 1 MS/s, where the acquisition
has 500 ns, and normal mode serves faster conversion, with the acquisition within 250 ns at every
corner (acquisition_fast). thd_lp, acquisition_lp and settling_lp hold at nominal device parameters
only. With mismatch, the THD with lp high fails -70 dBc on a large share of parts at tt and
ff_cold, and the full-range settling of some parts at ff_cold fails 500 ns. The mode therefore
does not serve a 10-bit conversion on every part.

In lazslew_bias, lp turns on the switch XMB9, which puts the second diode XMB8 beside XMB5 on the
sink gate line, so the nbias density and every sink of the core fall together. The core is the same
in both modes. The share of XMB5 (about 0.65) was chosen as the least that held thd_lp at ss_hot on
the core before the hand-over pair, and it keeps the low-power sink row of lazslew_bias (0.75 uA
within 10 %) at ff_cold with little margin. With the hand-over pair, thd_lp is worst at ff_cold
(table below). The follower window with lp high falls under the 0.25 V that normal mode holds at the
sf_hot crossing (record of section 9, extracted core and bias), because the level shift's current
falls with the share. The figures of both modes are given in the table below.

.. include:: modes.rst

lp is a static level from the 3.3 V domain, like pd, and may change at any time, also in the
middle of a conversion. The next acquisition after a change reaches 0.59 mV of its final value
within the mode-change time of the table, and the supply settles at the level of the new mode
without latching the folds (lpmode bench, toggles both ways in a conversion sequence). A change of
mode moves the offset, because the mismatch of the mirrors reaches the input divided by gm1 R,
which falls with the current. The shift is given above as a sigma over the 30 mismatch samples of
the offset row, and the ADC must calibrate its offset again after every change of mode.

Power-down is the same in both modes. With lp high, pd holds the supply under 1 uA and the
wake-up meets the limits of section 7 (rows power_down_current_lp to wake_current_mode_change_lp
in section 4). The behavioural model of section 11 covers normal mode only, and its lp pin is not
connected.

9. Crossings
------------

Each block's shortest bench is run once, outside CI, at the crossings that the specification's
ranges allow: ff at 85 C on 3.0 V, ss at -40 C with both passives at bcs, tt with both passives at
each extreme, and sf and fs at -40 C and at 85 C on 3.0 V, the hot ones with rppd at bcs and
cap_cmim at wcs as at ss_hot. ``make crossings`` runs fvf, loop, iq, settle_skew, thd and noise at
each of them on the extracted netlists, fvf, loop, iq and thd also with lp high, and the powerup,
wake and
latch benches at the sf and fs crossings, where the cross-coupled NMOS sinks and the PMOS push
mirrors of the folds are furthest apart in strength. It writes every figure with its run, the
least margin of each row and the judged misses into doc/crossings.rst, which is the record of this
section.

10. Mismatch
------------

The mismatch rows run 30 fixed-seed samples at tt, on the extracted core and bias, in the run of section 4:
the input offset sigma (offset), and the settling and THD of every sample (settling_mismatch and
thd_mismatch). Their worst figures are in the table of section 4, and the range over the samples
is in the results table of the README, both generated from that run. The offset on the schematic
is given in section 4.

11. Behavioural model
---------------------

model/lazslew.va is a Verilog-A model of the OTA (lazslew_ota, pins vdd, vss, inp, inm, out),
continuous-time and without events, compiled by OpenVAF into build/model/lazslew.osdi. The unity
buffer lazslew_model ties inm to out. Its equations are, in order:

- The differential input vd is V(inp) - V(inm) plus an offset that is a cubic in the input level,
  plus an input noise voltage with a white floor vn_white and a flicker corner f_corner, which
  .noise sees.
- The drive follows vd behind the second pole fp2. While it grows it is slew-limited at sr_src or
  sr_snk. When sourcing, the limit rises by ksr_src times the boost (x / va)^pw below, because
  the gate of the shunt that turns on moves faster once the boost has set in. When it falls back
  from beyond the class AB knee, it does so with the time tau_off.
- The output current is the class AB characteristic of the drive. On each side it is
  gm x (1 + (x / va)^pw), limited softly at imax with a sharpness nl, and gm and imax move with the
  level of inm. It reaches the output through the third pole fp3, drawn from vdd when sourcing
  and into vss when sinking.
- The output has the resistance ro to the mid level and the capacitance cout (Cc and wiring).
- The input draws the charge of the pair's gates against S (cgs), taken as the lower input plus
  the drive, and of a fixed capacitance cin.
- The supply draws iq plus a part of the output current on each side (kdd_src, kdd_snk).

benches/model.py fits every parameter at the corner of the run to block benches of the
transistors: three sweeps of the output current against the input with out and inm held at 0.45,
1.0 and 1.55 V, ac runs of the transconductance and of the output admittance, a step of the input by
0.6 V each way through 10 kOhm with out held, two ramps at the ends of the range (inp and out held
at 0.45 or 1.55 V, inm stepped 0.6 V inwards and brought back at 60 V/us, the slew row's limit, as
the feedback brings it back at the end of a full-range step), and the unity buffer on the bench
load for the offset sweep, the input noise and the supply current at rest. The slew rates and
ksr_src are fitted to the output current of the step, and tau_off to that of the ramps. Every
fitted parameter is one that its record fixes: a third-pole current and a sinking ksr, which
the records did not fix, were dropped (failure 48). It then runs the settle
stimulus on the model and on the transistors and prints model.settle_diff_pct. The fitted figures
of the last run of signoff/lazslew.toml are given in the table below.

.. include:: model.rst

At ff_cold the ramps ask for a fall-back faster than the fit's lower bound of 0.3 ns, so tau_off
sits at that bound there (model bench of the run of the table below, extracted core and bias). The attempts that led to this model are recorded in Attempts on missed
rows, section 4.

12. Long records
----------------

The coherent FFT and the INL ramp run on the model, fitted again at tt, ss_hot and ff_cold by each
target, and are recorded with their runs and figures in doc/long_records.rst (``make fft`` and
``make inl``), which that run generates. Every figure there is of the model view. The FFT is a
record of 16384 samples at 1 MS/s of a 1.0 Vpp sine at 50.110 kHz (821 cycles) about 1.0 V on the
capacitor. Its SNDR adds the noise at v(hold) from .noise, integrated from 1 kHz to 100 MHz, and is
an estimate. The INL is the largest deviation from the end-point line of a ramp from 0.4 to 1.6 V,
in LSB of 1.172 mV. The static error of the buffer is almost a pure gain error, which the end-point
line takes up. The spectrum at tt and the INL of that run are shown below.

.. image:: fft_tt.png
   :alt: Spectrum of the coherent record at tt

.. image:: inl.png
   :alt: INL against input level at three corners

13. Layout and abstract
-----------------------

lazslew is drawn as one cell, built by ``make layout`` from three short klayout.db scripts with the
kit's PCells. The GDS (build/gds/lazslew.gds) and the abstract (build/lef/lazslew.lef) are built
and not kept in the repository. The size of the cell and its pins are given in section 2.

layout/lazslew.py draws the top cell. It places the core and the bias block as instances, with the
bias block in the corner left of the Miller capacitor, joins nbias, pd, vdd and vss between them,
takes lp from the bias block to its pin,
and ties inm to out with one via where the out trunk crosses the inm track. vdd runs along the top
edge and vss along the bottom edge as Metal4 straps 2 um wide, which the MCU's power grid reaches
from above. in, pd, lp and ibias leave on Metal3 at the left edge and out at the right edge. A
prBoundary encloses the cell, and the same script writes the abstract (CLASS BLOCK, a PIN for each
port on its metal, and an OBS on every metal that the cell uses).

layout/lazslew_core.py draws lazslew_core. The input pair M1 and M2 is a common-centroid array with
M3 and M4 interleaved and dummies at both ends in one nwell tied to S, R1 and R2 are rppd segments
in ABBA order about one centroid with a dummy at each end, M7 and M8 share one centroid, and every
NMOS row has its substrate ties. The rows of M9 and M12, M9C and M12C, and M10 and M11 end in NMOS
dummies of their neighbour's finger size, with gate, source and drain on vss. The phase-lead
capacitors C7 and C8 sit between the vertical trunks of their X node and their G, so that neither
net gains a wire to reach them. The level-shift PMOS devices (M56, M58, M60, M62) share a row and
an nwell of their own on vdd, the shift resistors R3 and R4 are rppd serpentines on either side
of the cell, each under its bypass capacitor C9 or C10, and the shift sinks and the hand-over pair
(M57, M59, M61, M66 to M68) sit at the two ends of one NMOS row. The ports and the inner nets that benches name are labelled on
metal. The script takes every w, l and ng from circuits/lazslew_core.spice.

layout/lazslew_bias.py draws lazslew_bias. XMB1 is cut into two 2u/4u parts and interdigitated
with XMB2, XMB5 and the low-power diode XMB8 in one NMOS row (dummy, XMB1, XMB2, XMB5, XMB8, XMB1,
dummy), because their ratios set every sink current of the core in both modes. XMB8 sits right
beside XMB5 with the same length and orientation. XMB3 and XMB4 sit side by side, mirrored, as one
matched PMOS pair in an nwell tied to vdd. Every part is turned so that its 4 um channel runs
across the row, which keeps the block near 30 um wide. The pull-downs XMB6 and XMB7 and the lp
switch XMB9 end the NMOS row. Like the core, the script takes every w, l and ng from its
schematic.

The capacitor plates lie on Metal5 and TopMetal1 over most of the lower half of the cell, under the
obstructions below. Routing above the cell on TopMetal2 must keep away from the TopMetal1 extent,
because the top plate of Cc is the output and the top plate of the hold capacitor is S, and a
signal there couples into both. Every metal from Metal1 to TopMetal1 is obstructed over the extent
given below, and only TopMetal2 is free.

.. include:: cell.rst

``signoff run`` on signoff/lazslew_top.toml, signoff/lazslew_core.toml and signoff/lazslew_bias.toml
runs the kit's DRC and LVS on each cell and the abstract check on the whole cell. The layout of the
whole cell is shown below (doc/layout_plot.py).

.. image:: layout.png
   :alt: Layout of lazslew

The extracted wiring of the budgeted nets of the core is given in the table below. It exceeds the
plan's budget on every net, and every row above is judged with this wiring.

.. include:: wiring.rst

The kit's extraction gives no capacitance to the nwell of the input stage, which is the node S.
``make wellcap`` adds it in a scratch copy of the extracted core and runs the benches that the FVF
loop and the steps depend on, with the result below. The item stands in signoff/pending with a
reason that starts with 'tool:'.

.. include:: well_cap.rst

14. Not checked
---------------

The following is not checked, for the reasons given.

- LU.b and the wide-line spacings are not measured by a script of the project. signoff's DRC runs
  the kit's deck, which holds exactly those rules, and the project writes no check of what signoff
  checks. The item stands in signoff/pending as kit_rules.
- Only the acquisition row runs on the extracted whole cell. Every other row runs on the two
  extracted leaves, joined in the testbench netlist without the wires of the top cell.
- The abstract carries no antenna figures, and the antenna rules are not run.
- The extracted netlist carries no capacitance of the nwell on S. Its effect is estimated by
  ``make wellcap`` (section 13), outside CI.
- The slew rate and the open-switch full-step overshoot in both modes miss their rows and stand
  as out of reach (section 4). No turn-off path of the source mirror is kept, so no planted fault
  guards one; the item stands in signoff/pending as turn_off_fault.
- The power-down current is not read at the crossings, and the mode changes of pd are run at the
  four corners of the lock only.
- Noise in transient is not simulated. Every noise figure, and the noise part of the SNDR, is an
  estimate from .noise.
- Mismatch is run at tt only, with 30 samples. In low-power mode only the offset shift is sampled.
  With lp high, the THD and settling of mismatch samples were seen to fail as section 8 states,
  and no row judges them.
- The low-power mode is judged at the four corners of the lock. At the crossings only fvf, loop,
  iq and thd run with lp high, outside CI.
- The mode-change row changes lp 20 ns into an acquisition. A change after the output has
  settled, with the switch still closed, is judged by no row. A scratch run of the lpmode deck at
  ff_cold with lp rising 100 ns into the acquisition (``signoff sim`` on a copy of
  signoff/lazslew.toml with lazslew_bias from its schematic and the extracted core) moved the
  settled capacitor by 0.50 mV, so lp should change before an acquisition rather than just before
  the switch opens.
- The tolerance record doc/tolerance.rst is from the schematic of the first release and was not
  repeated on this circuit. The long records of section 12 and the well-capacitance runs of
  section 13 were made before the bias line was halved for the low-power mode, and were not
  repeated.
- Supply rejection is simulated with the ripple on the buffer's supply alone and the switch
  closed. ESD, latch-up beyond the kit's LU.b rule, ageing and the package are not simulated.
