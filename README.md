# lazslew

lazslew is the unity-gain input buffer of a 10-bit SAR ADC on IHP SG13G2. It takes a 0.4 to
1.6 V signal from a 10 kOhm source and drives the ADC's 4 pF sampling capacitor through a
transmission-gate switch, settling a full-range step to half an LSB (0.59 mV) in 500 ns. The
amplifier is a single-stage OTA with the winner-take-all class AB input stage: two flipped voltage
followers (FVF) hold the common source S of the PMOS input pair at the larger input plus a fixed
shift, so the device with the lower gate takes the whole step current. Each FVF is folded through an
NMOS diode and a mirror pair, so the followers stay saturated over the input range on a 3.0 to 3.6 V
supply. Two rppd resistors between the load nodes give local common-mode feedback, which multiplies
the differential load current into the output mirrors. All devices are sg13_hv MOS.

This is the fourth release. The core lazslew_core is drawn by a klayout.db script and every row
runs on its extracted netlist, with lazslew_bias simulated from its schematic. A Verilog-A model of
the OTA, fitted to the transistors at each corner, runs the long records (a 16384-point FFT and an
INL ramp). A power-down input pd turns the buffer off between conversions at a few nA, and its
wake-up returns the buffer to its normal operating point. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
                 ibias (5 uA, bench)   pd (to bias and core)
                   |
             +-------------+ nbias
             | lazslew_bias|-----------------+
             +-------------+                 |
                                             v
 in --(10 k, bench)-- inp --> +-------------+  a   +--------------+  a, b  +----------------+
                              | lazslew_wta |----->| lazslew_load |------->| lazslew_mirror |--+-- out --[switch]--+
                       inm -->| M1-M6, folds|  b   | M10 M11 R1 R2|        | M7-M9 M12, Cc  |  |                   |
                        ^     +-------------+      +--------------+        +----------------+  |                 4 pF
                        |                      lazslew_core                                    |                   |
                        +----------------------------------------------------------------------+                  vss
```

The blocks and their ports are listed in the table below. lazslew_core and lazslew are netlists of
the leaves and are included by the benches. lazslew_mirror takes nbias for its cascode gate, whose
level rises with the branch current: small replicas of M9 and M12, each capped near 20 uA by a sink
from nbias, add to 1.25 uA from nbias in a diode. pd (active high) powers the buffer down: the
pull-downs of lazslew_bias hold ibias and nbias at vss, and inside the core an inverter drives the
PMOS pull-ups of both G nodes, of the clamp level vcl and of the mirror gate d to vdd. The owner of
the reference switches it off with pd.

| Subcircuit     | Ports                          | Contents |
|----------------|--------------------------------|----------|
| lazslew        | vdd vss ibias pd in out        | bias and core, inm tied to out |
| lazslew_core   | vdd vss inp inm out nbias pd   | WTA stage, load, output mirrors, pd inverter MI1 MI2 |
| lazslew_bias   | vdd vss ibias pd nbias         | reference diode, sink gate line, pull-downs XMB6 XMB7 |
| lazslew_wta    | vdd vss inp inm nbias pdb a b  | pair M1 M2, followers M3 M4, shunts M5 M6, both folds, G clamp, pull-ups M43 to M45 |
| lazslew_load   | vss a b                        | M10 M11 with gates at the midpoint of R1 and R2 |
| lazslew_mirror | vdd vss a b out nbias pdb      | M9 M12 with cascodes, M7 M8, adaptive cascode gate, Cc of 3.8 pF, pull-up M37 |

## 2. Results

The figures below are from `signoff run signoff/lazslew.toml --release` of this release, with lazslew_core
extracted from build/gds/lazslew_core.gds by Magic (the cells.spice of each run folder says so) and
lazslew_bias simulated from its schematic. signoff's own tables label these rows "on the
schematic", because one listed cell is still a schematic. Each corner is the lock's: tt (3.3 V,
27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C, low R, high C) and ff_cold (3.6 V, -40 C,
high R, low C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | View |
|---|---|---|---|---|---|---|
| Acquisition to 0.59 mV (ns) | 500 | 100.6 | 100.8 | 130.0 | 77.9 | extracted |
| Open-switch settling to 0.59 mV (ns) | 500 | 80.3 | 98.3 | 104.6 | 115.7 | extracted |
| Settling to 0.18 mV (ns) | 500 | 133.4 | 123.6 | 180.5 | 117.8 | extracted |
| Settling to 0.18 mV, 12 mV pair skew (ns) | 500 | 138.7 | 141.7 | 176.2 | 136.0 | extracted |
| THD, 1.0 Vpp 50 kHz (dBc) | -70 | -82.0 | -80.5 | -78.8 | -83.3 | extracted |
| Output noise, 1 kHz to 100 MHz (uVrms) | 80 | 67.5 | 58.3 | 67.5 | 65.7 | extracted |
| Phase margin, switch closed (deg) | 60 | 78.4 | 78.0 | 82.0 | 74.1 | extracted |
| Phase margin, switch open (deg) | 45 | 66.9 | 66.1 | 73.7 | 59.4 | extracted |
| FVF loop margin (deg) | 45 | 95.4 | 92.2 | 93.4 | 93.7 | extracted |
| Overshoot of a 20 mV step (%) | 10 | 0.0 | 0.0 | 0.0 | 0.0 | extracted |
| Supply current, reference excluded (uA) | 90 | 70.0 |  |  |  | extracted |
| Supply current after power-up from 0 V (uA) | 90 | 69.0 | 61.8 | 71.8 | 63.6 | extracted |
| Switch on-resistance (Ohm) | 300 | 46.0 | 76.2 | 105.9 | 24.1 | bench switch |
| Slew rate, lesser edge, 20 to 80 % (V/us) | 60 | 60.4 | 73.7 | **44.7** | 84.2 | extracted |
| Input kick beyond the source level (mV) | 250 | 157.7 | 173.4 | 135.1 | 194.8 | extracted |
| Charge of that kick into the source (pC) | | 0.043 | 0.177 | 0.041 | 0.184 | extracted |
| Output noise at 85 C, 3.0 V (uVrms) | 80 | 72.6 | 70.8 | 67.5 | 78.9 | extracted |
| Supply charge per full-range step above rest (pC) | | 31.0 | 33.6 | 32.9 | 30.5 | extracted |
| Model settling against the transistors (%) | 15 | 1.3 | 3.5 | 0.0 | 13.0 | model against extracted |
| Supply current in power-down, 10 us and 1 ms after entry (nA) | 1000 | 3.5 | 2.7 | 4.7 | 2.6 | extracted |
| Wake-up onto 4 pF from the other end, to 0.59 mV (ns) | 1000 | 259.4 | 252.0 | 315.6 | 206.7 | extracted |
| Supply current 10 us after wake-up (uA) | 90 | 70.0 | 62.7 | 73.1 | 64.5 | extracted |
| Wake-up after pd in a step or a 100 ns pd pulse (ns) | 1000 | 249.0 | 247.6 | 305.4 | 205.3 | extracted |
| Supply current 10 us after those wake-ups (uA) | 90 | 70.0 | 62.7 | 73.1 | 64.5 | extracted |
| Supply current from the latched state of the folds (uA) | 90 | 69.0 | 61.8 | 71.8 | 63.6 | extracted |

The power-down rows are project rows. The power-down current is the larger of the readings 10 us
and 1 ms after pd rises from normal operation, at the worst of in = 0.4, 1.0 and 1.6 V. The
wake-up starts from 1 ms of power-down with the switch closed onto 4 pF that holds the other end of
the range, and is measured from pd falling to the capacitor within 0.59 mV of its own final value,
at the worst of the same three levels. The mode changes are pd asserted in the middle of a rising
and a falling full step, and a 100 ns pd pulse at rest and in a step. latch_release starts the
buffer from the second stable state of the folds (both shunts on), by a nodeset and by a transient
from that state. doc/datasheet.rst, section 7, gives the details and the wake-up plot.

The slew rate misses at ss_hot on the falling edge and stands in signoff/pending. Near the end of
that edge M12 and M12C are both in triode with the output below 0.7 V, and more current for the
cascode level makes the open-switch loop ring at ff_cold. doc/attempts.rst records the ten
attempts, and the row names three of them under out_of_reach, so it is printed as unmet at a
release. The input kick is the largest excursion of the input node, either way, from the settled
source level once it has first reached it after an edge, so the kick of the switch closing onto the
held charge counts too. Its charge is the area of that excursion on its larger side, divided by the
10 kOhm source resistance.

The mismatch rows run 30 fixed-seed samples at tt, in the same run. Every sample holds its limit.

| Figure | Limit | Result | View |
|---|---|---|---|
| Input offset sigma (mV) | 4 | 2.01 | extracted |
| Input offset sigma (mV) | 4 | 2.86 | schematic |
| Settling to 0.18 mV, every sample (ns) | 500 | 108.6 to 171.1 | extracted |
| THD, every sample (dBc) | -70 | -84.0 to -76.3 | extracted |

The schematic offset is from `signoff sim signoff/lazslew.toml offset --corner tt --schematic`.
The kit's w and l mismatch terms are drawn once for each instance, whatever its size, and the
extraction writes every finger as an instance of its own, so these terms average out on the
extracted core and not on the schematic.

The acquisition at tt, from `signoff sim signoff/lazslew.toml acquire --corner tt`, is shown below
(made by doc/plots.py).

![Acquisition at tt](doc/acquire_tt.png)

### 2.1 Drawn core

layout/lazslew_core.py draws lazslew_core as one cell with the kit's PCells, in the rows of the
floor plan: PMOS shunts and mirror (M7 and M8 on one centroid), the input array (M1 and M2
common-centroid, M3 and M4 interleaved, dummies at both ends, one nwell tied to S), the NMOS mirrors
and folds, the load with R1 and R2 as interdigitated rppd segments, and the capacitors. Every NMOS
row has its substrate ties, and the ports and the nets s, a, b, c, d, gp, gm, xp, xm, n9, n12, ncas
and pdb are labelled on metal. The power-down inverter and pull-ups sit at the ends of the PMOS and
folds rows, so the matched arrays did not move when they were added. `signoff run signoff/lazslew_core.toml` runs the kit's DRC (no
violation), LVS (match) and extraction, and holds the open-switch phase margin of the core alone
with nbias from a kit NMOS diode at 5 uA, on the extracted core, against 45 deg (SIGNOFF PASS in
this release). Its planted fault, tests/faults/layout_m24_gate.patch,
puts the gate of the cross-coupled sink M24 on xm instead of xp, and LVS catches it. The planted
circuit faults of signoff/lazslew.toml are tests/faults/narrow_sink_diode.patch, which sizes the
diode of the sink gate line in lazslew_bias 0.5u wide instead of 2u and is caught by
supply_current, and tests/faults/small_cc.patch, which enters Cc with a length of 5.66 um instead of
56.6 um in the schematic and the layout script alike and is caught by phase_margin_open. The second
moves the model: fitted at tt, cout falls from 3.90 to 0.47 pF. tests/faults/no_vcl_pullup.patch
leaves out the pull-up of vcl in both and is caught by power_down_current (22.4 uA at ss_cold).

![Layout of lazslew_core](doc/layout.png)

The extracted capacitance of the budgeted nets is compared with the wiring budget of the plan in
the table below, from `make wiring` (every extracted capacitor that touches the net, coupling to
other signals included, and its part to vdd and vss). Every net is over its budget. Most of d comes
from inside the 32 fingers of M7 and M8 at 1 um, and a and b would need the load row next to the
input row, which the floor plan does not allow.

| Net | Total (fF) | To vdd and vss (fF) | Budget (fF) |
|---|---|---|---|
| s | 45.7 | 11.4 | 30 |
| a | 32.7 | 12.0 | 10 |
| b | 32.0 | 12.0 | 10 |
| c | 44.2 | 38.0 | 10 |
| d | 64.2 | 49.2 | 10 |
| out | 41.7 | 18.7 | 20 |
| gp | 21.4 | 11.9 | 5 |
| gm | 22.1 | 11.3 | 5 |

The extraction moved the loop figures little. In the second release, against `signoff sim ...
--schematic` of the same circuit, the open-switch margin fell by 1.3 deg at tt, 1.5 deg at ss_cold, 1.0 deg at ss_hot and
1.6 deg at ff_cold (61.2 to 59.6 deg). The overshoot of the 20 mV step stayed at 0 % at every
corner, and the output noise moved by 0.2 uVrms at most (65.4 to 65.6 uVrms at ff_cold).

The specification also asks for an own script that measures LU.b and the wide-line spacings. It is
not written: signoff's drc runs the kit's deck, which holds exactly those rules (LU.b, M1.e and
M1.f, M2.e to M5.e, M2.f to M5.f, and TM2.bR), and the project writes no check of what signoff
checks. The item stays in signoff/pending under kit_rules with this reason.

### 2.2 Crossings

`make crossings` runs fvf, loop, iq, settle_skew, thd and noise once at each crossing of the
ranges (ff at 85 C and 3.0 V, ss at -40 C with both passives at bcs, tt with both passives at each
extreme, and sf and fs at -40 C and 85 C on 3.0 V) on the extracted core, and writes every figure
with its run into doc/crossings.rst. At the sf and fs crossings it also runs the powerup, wake and
latch benches. In the run of this release (60 runs in 4.9 minutes) every judged figure holds its
limit at every crossing, and no crossing latches (wake-up 223.7 to 279.7 ns, supply afterwards
62.8 to 74.9 uA). The closest is the output noise at ff, 3.0 V, 85 C, 78.9 uVrms against 80. It
missed at 83.3 uVrms before Cc went from 3 pF to 3.8 pF
(doc/failures.rst, failure 16), and the project row noise_hot_low now holds the noise at 85 C on
3.0 V at every corner of the lock, which covers that crossing. The supply current is printed but
not judged at a crossing, since its row holds at tt only, and ranges from 62.7 to 74.9 uA.

### 2.3 Model and long records

model/lazslew.va is a Verilog-A model of the OTA without events, compiled by OpenVAF. The model
bench (benches/model.py) fits it at each corner to block benches of the transistors (class AB
sweeps at three levels, ac runs of the transconductance and output admittance, a large input step
with out held, and the offset, noise and supply of the buffer), then runs the settle stimulus on
both. Its settling lies within 13.0 % of the transistors' at every corner (table above). The model
and its fit are described in doc/datasheet.rst, section 10, and the attempts that led to it in
doc/attempts.rst, section 4.

`make fft` and `make inl` fit the model again at tt, ss_hot and ff_cold and run a coherent record
of 16384 samples and a slow ramp on it, into doc/long_records.rst. The THD of the record is -82.0,
-77.9 and -83.7 dBc, within 0.9 dB of the thd row of the transistors at the same corner, the SNDR
with the .noise estimate is 73.0 to 74.5 dB, and the INL stays below 0.01 LSB.

## 3. Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates build/venv, builds the drawn core, then runs the acquisition and settling benches at tt and prints their figures |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in signoff/ |

Further targets: `make model` compiles model/lazslew.va with OpenVAF into build/model/lazslew.osdi,
`make fft` and `make inl` fit the model at tt, ss_hot and ff_cold and run the long records into
doc/long_records.rst, `make characteristics` writes the datasheet's table doc/characteristics.rst from
the last `signoff run`, `make layout` builds build/gds/lazslew_core.gds from layout/lazslew_core.py,
`make wiring` extracts the core and prints its wiring against the budget, `make crossings` runs the
crossings into doc/crossings.rst, `make budget` prints the error budget and the sizing targets,
`make tolerance` reruns settle, acquire and thd at ten times tighter tolerances and writes
doc/tolerance.rst, and `make plots` redraws the datasheet's plots of settling, loop gain, noise,
acquisition, wake-up and layout. `make test` builds the layout and the model first, since
signoff/lazslew_core.toml and the extracted rows need the GDS and the model bench needs the model.

The CI job (.ci/run) builds the drawn core from its script and runs `make test`, which also
compiles the model. On this machine it takes about 11 minutes (654 s for the run of
this release). `make fft` takes about 11 minutes and `make inl` about 5.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs every bench at every corner and judges each figure
  against the locked limits in signoff/lazslew.limits.toml. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- OpenVAF, which compiles the Verilog-A model into an OSDI library for ngspice.
- KLayout with its Python module, which runs the kit's PCells for the drawing. doc/layout.png is
  drawn through `$PYTHON_EXE`, a Python that has the klayout module.
- Python 3.11 with venv. numpy, scipy, pytest and matplotlib come from PyPI, at the versions of
  requirements.txt, into build/venv.

## 4. Repository

| Path | Contents |
|---|---|
| circuits/ | the leaf subcircuits, lazslew_core.spice and lazslew.spice |
| model/ | the Verilog-A model of the OTA |
| layout/ | the drawing script of lazslew_core and the wiring report |
| benches/ | ngspice decks, the sampling switch, the FVF probe, skew and model-fit commands and the tolerance run |
| lazslew/ | error budget, waveform reader, settling, slew, spectrum and linearity measurement, bench post scripts, netlist reader, model fit, crossings run, long records |
| tests/ | pytest cases, their generated inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, attempts on missed rows, crossings, long-record and tolerance records, plots and their scripts |

## 5. Simulation notes

Junction areas are non-zero in every simulated netlist. On the schematic the kit's sg13_hv wrapper
computes as, ad, ps and pd from w and ng when they are left at 0, which was checked once in the
first release by printing them from the operating point at tt (M1 had as = 24.3 pm2). The extracted
core carries Magic's own areas and perimeters on every device (M1's fingers have as = 0.76 pm2 and
ps = 4.38 um, for example). The rppd resistors make thermal noise in .noise: R1 and R2 appear among
the device contributions of a hand run of the noise bench at tt with per-device output in the first
release. The noise figure is an estimate from .noise at out, with the 10 kOhm source resistor
noiseless.

The offset, settle and thd benches draw their 30 samples from the kit's mismatch models with fixed
seeds. The settle, acquire, thd and step benches use reltol 1e-6. doc/tolerance.rst records the run
at ten times tighter tolerances, made on the first release's schematic and not repeated on this
circuit.

## 6. Status

Every locked row is met at all four corners on the extracted core, model_agreement included. Of the
project rows, slew_rate misses at ss_hot (44.7 V/us) and stands in signoff/pending as out of reach,
after the attempts of doc/attempts.rst. The power-down rows (power_down_current, wake_time,
wake_current, wake_time_mode_change, wake_current_mode_change and latch_release) are met at every
corner. signoff/pending also lists the kit-rule script (with its reason) and one sizing target of
the plan: at in = 0.4 V the FVF follower has only 0.047 V over its saturation voltage at ss_hot (a
hand run of the operating point on the extracted core of the third release). doc/datasheet.rst is
the datasheet. doc/design_review.rst keeps the review findings and the run that covers each,
doc/failures.rst the design failures met so far, and doc/attempts.rst the attempts on missed rows.
