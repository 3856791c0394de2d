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

This is the first release: the whole buffer at transistor level, simulated from the hand-written
schematics. The core is not drawn yet and the behavioural model does not exist yet.

## 1. Block diagram

```
                 ibias (5 uA, bench)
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
the leaves and are included by the benches.

| Subcircuit     | Ports                          | Contents |
|----------------|--------------------------------|----------|
| lazslew        | vdd vss ibias in out           | bias and core, inm tied to out |
| lazslew_core   | vdd vss inp inm out nbias      | WTA stage, load, output mirrors |
| lazslew_bias   | vdd vss ibias nbias            | reference diode, sink gate line |
| lazslew_wta    | vdd vss inp inm nbias a b      | pair M1 M2, followers M3 M4, shunts M5 M6, both folds, G clamp |
| lazslew_load   | vss a b                        | M10 M11 with gates at the midpoint of R1 and R2 |
| lazslew_mirror | vdd vss a b out                | M9 M12 with cascodes, M7 M8, cascode gate, Cc of 3 pF |

## 2. Results

The figures below are from `signoff run signoff/lazslew.toml` on this release, simulated from the
schematic (no extracted netlist exists yet). Each corner is the lock's: tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C), ss_hot (3.0 V, 85 C, low R, high C) and ff_cold (3.6 V, -40 C, high R, low C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | View |
|---|---|---|---|---|---|---|
| Acquisition to 0.59 mV (ns) | 500 | 115.1 | 112.0 | 165.1 | 141.5 | schematic |
| Open-switch settling to 0.59 mV (ns) | 500 | 93.5 | 90.4 | 91.6 | 118.3 | schematic |
| Settling to 0.18 mV (ns) | 500 | 152.8 | 164.8 | 221.5 | 156.4 | schematic |
| Settling to 0.18 mV, 12 mV pair skew (ns) | 500 | 183.0 | 194.3 | 228.2 | 261.2 | schematic |
| THD, 1.0 Vpp 50 kHz (dBc) | -70 | -79.4 | -79.3 | -74.2 | -82.5 | schematic |
| Output noise, 1 kHz to 100 MHz (uVrms) | 80 | 74.0 | 62.1 | 71.0 | 74.9 | schematic |
| Phase margin, switch closed (deg) | 60 | 75.5 | 75.1 | 80.8 | 68.4 | schematic |
| Phase margin, switch open (deg) | 45 | 60.7 | 58.9 | 70.5 | 49.0 | schematic |
| FVF loop margin (deg) | 45 | 91.2 | 91.9 | 87.9 | 93.9 | schematic |
| Overshoot of a 20 mV step (%) | 10 | 1.9 | 2.0 | 0.1 | 8.1 | schematic |
| Supply current, reference excluded (uA) | 90 | 71.4 | | | | schematic |
| Supply current after power-up from 0 V (uA) | 90 | 70.3 | 61.6 | 71.5 | 67.5 | schematic |
| Switch on-resistance (Ohm) | 300 | 46.0 | 76.2 | 105.9 | 24.1 | schematic |

The input offset sigma is 1.62 mV over 30 fixed-seed mismatch samples at tt (limit 4 mV), from the
same run. The stretch rows are printed and gate nothing: settling reaches 221.5 ns against 300 ns,
and THD reaches -74.2 dBc against -76 dBc. The model agreement row has no bench yet.

The acquisition at tt, from `signoff sim signoff/lazslew.toml acquire --corner tt` on the schematic,
is shown below (made by doc/plots.py).

![Acquisition at tt](doc/acquire_tt.png)

## 3. Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | creates build/venv, then runs the acquisition and settling benches at tt and prints their figures |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in signoff/ |

Further targets: `make budget` prints the error budget and the sizing targets, `make tolerance`
reruns settle, acquire and thd at ten times tighter tolerances and writes doc/tolerance.rst, and
`make plots` redraws doc/acquire_tt.png.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs every bench at every corner and judges each figure
  against the locked limits in signoff/lazslew.limits.toml. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with venv. numpy, scipy, pytest and matplotlib come from PyPI, at the versions of
  requirements.txt, into build/venv.

## 4. Repository

| Path | Contents |
|---|---|
| circuits/ | the leaf subcircuits, lazslew_core.spice and lazslew.spice |
| benches/ | ngspice decks, the sampling switch, the FVF probe command and the tolerance run |
| lazslew/ | error budget, waveform reader, settling and spectrum measurement, bench post scripts |
| tests/ | pytest cases, their generated inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, tolerance record, plots |

## 5. Simulation notes

Junction areas are non-zero in the simulated netlist. The kit's sg13_hv wrapper computes as, ad, ps
and pd from w and ng when they are left at 0, which was checked once by printing them from the
operating point at tt (`print @n.xdut.xcore.xwta.xm1.nsg13_hv_pmos[as]` and the same for ad, ps and
pd on six devices across the four blocks, all non-zero; M1 has as = 24.3 pm2). The rppd resistors make
thermal noise in .noise: R1 and R2 appear among the device contributions of a hand run of the noise
bench at tt with per-device output.
The noise figure is an estimate from .noise at out, with the 10 kOhm source resistor noiseless.

The offset bench draws its 30 samples from the kit's mismatch models with fixed seeds. The settle,
acquire, thd and step benches use reltol 1e-6; doc/tolerance.rst records the run at ten times
tighter tolerances.

## 6. Status

Every transistor row is met at all four corners on the schematic. signoff/pending lists what is not
built yet: the drawn and extracted core, the crossings of the ranges, the kit-rule script, the
Verilog-A model with its agreement row and long records, the datasheet, the two remaining planted
faults and the power-down mode. It also lists one sizing target of the plan that is missed: at
in = 0.4 V the FVF follower has only 0.02 V over its saturation voltage at ss_hot.
doc/design_review.rst keeps the review findings and the run that covers each, and doc/failures.rst
the design failures met so far.
