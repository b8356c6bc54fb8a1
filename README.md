# paced-cyclic-adc

A 10-bit, 500 kS/s cyclic (recycling) ADC in IHP SG13G2 for the diagnostic monitor of an
optical-link transceiver: it converts laser bias, received power, temperature and supply readings
while the link logic beside it switches. One fully differential 1.5-bit MDAC is reused for nine
residue amplifications; two capacitor pairs alternate, one sampling the residue while the other
amplifies. A SystemVerilog sequencer has a test mode in which a production tester measures the
true gain of each capacitor pair; a Tcl procedure turns those records into the weight word of the
recombination adder, so op-amp gain and capacitor-ratio errors calibrate out. One 1.2 V supply
(1.08 to 1.32 V), -40 to 105 C, 1.0 Vpp differential full scale from a 0.5 V bench reference,
10 MHz bench clock, twenty 100 ns phases a conversion.

## Block diagram

```
            VINP/VINN (5 kohm bench source)        REFP/REFN (50 ohm)
                 |                                     |
                 v                                     v
  +--------------------------------------+     +---------------+
  | mdac_core                            |     | refladder     |  thh, thl (+-Vref/4), vcmo
  |  pair A: Cs(2 x 0.25 pF) + Cf 0.5 pF |<----| 8 x rhigh     |----------------------+
  |  pair B: Cs(2 x 0.25 pF) + Cf 0.5 pF |     +---------------+                      |
  |  bootstrapped and DAC switches       |                                            v
  |  opamp: two-stage Miller, SC CMFB    |--- outp/outn -------------> comparator hi (+Vref/4)
  +--------------------------------------+     VIN (mux) ------------> comparator lo (-Vref/4)
        ^ switch phases    ^ DAC selects                                  | q, qb, valid
        |                  |                                              v
  +-----------+      +-----------+  captured decision dh/dm  +-----------------------------+
  | clockgen  |      | decision  |<-------------------------| comparators' outputs         |
  | gate      |----->| latches,  |------------------------->| sequencer (rtl/sequencer.sv) |
  | latches,  | ampA | force mux |                           |  phases, ready, test mode,   |
  | RC gap    | ampB +-----------+     trk, sel, msel,       |  raw decision stream         |
  +-----------+<---------------------  force levels ---------+-------------+---------------+
        ^ 10 MHz clock (50 ohm)                                           | records
  +-----------+                                      +---------------------v-------------+
  | bias      | 10 uA -> op-amp                      | tester/weight.tcl -> W[31:0]      |
  | beta mult.|                                      | rtl/recombine.sv (W as a pin)     |
  +-----------+                                      |   -> code[9:0]                    |
                                                     +-----------------------------------+
```

## Results

The core of the MDAC (op-amp, both capacitor pairs, switches) is drawn, and every row of the
sign-off simulates its **extraction** (capacitance only); the comparators, reference ladder, bias,
clockgen and decision block are **schematic** (junction areas, estimated wire loads). Transients
are noiseless. Nothing comes from the model, which is not built yet. Run: the CI run of 2026-12-21
(`.ci/run` on a clean clone of commit 30c6c48, `signoff run signoff/cyclic_adc.toml`; 49.4 minutes
on 8 cores), unless a cell names another. Schematic figures in brackets come from `signoff sim
signoff/cyclic_adc.toml loop --corner C --schematic` on the first layout's cells (2026-12-21).

| row (limit) | tt | ss | ff | status |
|---|---|---|---|---|
| function_tt: worst code error of 8 held inputs, tt (<= 4 LSB) | 2 LSB | - | - | met |
| function: the same, every corner (<= 8 LSB) | 2 LSB | 1 LSB | 3 LSB | met |
| linearity: worst distance from the fitted line (<= 2 LSB) | 1.009 LSB | 1.250 LSB | 1.549 LSB | met |
| supply_current: VDD current at 500 kS/s, tt (<= 1000 uA) | 532.7 uA (logic share not included: no flow yet) | - | - | met |
| settling: residue error 75 ns into amplify, ss (<= 0.5 mV) | - | 0.111 mV | - | met |
| mdac_phase_margin (>= 60 deg) | 72.3 deg (75.9) | 72.7 deg (76.1) | 72.1 deg (76.2) | met |
| cmfb_phase_margin (>= 50 deg) | 55.9 deg (63.5) | 56.8 deg (64.4) | 55.4 deg (63.3) | met |
| bias_startup: worst of 1 us and 100 us ramps (<= 10 us) | 0 us | 0.90 us | 0 us | met |
| bias_on: Iref at the end (>= 1 uA) | 10.33 uA | 6.48 uA | 16.33 uA | met |
| comparator_offset_pos: mean +- 3 sigma, 30 samples, tt (<= 60 mV) | -28.2 to +36.9 mV | - | - | met |
| comparator_offset_neg: mean +- 3 sigma, 30 samples, tt (<= 60 mV) | -40.9 to +27.0 mV | - | - | met |
| supply_ripple: worst code move, 3 mismatch samples (<= 1 LSB) | 0, 1, 0 LSB | 0, 0, 0 LSB | - | met |
| model_agreement, model_sndr, model_sndr_750k (stretch) | - | - | - | open: the model is not built |
| logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | - | - | - | open: not built |

Project rows (architecture budgets, design-review findings, crossings):

| row (limit) | tt | ss | ff | status |
|---|---|---|---|---|
| decision_capture: recorded decision != DAC value used (= 0) | 0 | 0 | 0 | met |
| switch_ron_in: input switch (<= 2000 ohm) | 586 | 940 | 535 | met |
| switch_ron_fb: Cf to output (<= 1000 ohm) | 197 | 321 | 126 | met |
| switch_ron_top: top plate to VCMI (<= 1000 ohm) | 199 | 615 | 135 | met |
| switch_ron_sum: top plate to summing node (<= 1000 ohm) | 195 | 600 | 134 | met |
| first_error_lsb: first conversion after `ready` (<= 8 LSB) | 2 | 2 | 1 | met |
| idle_error_lsb: conversion after an idle stretch, boost capacitors leaked (<= 8 LSB) | 2 | 1 | 1 | met |
| opamp_gain_ff_low_supply: ff, 1.08 V, 105 C (>= 60 dB) | - | - | 48.0 dB | open |
| settling_ff_cold: ff, 1.32 V, -40 C (<= 0.5 mV) | - | - | 0.280 mV | met |

Test mode (same run): tt G_A = 2.002705, G_B = 1.999382, W = 0x800A7FD4; ff G_A = 2.004080,
G_B = 1.996529, W = 0x80397FBD. Op-amp saturation margin on the schematic (`signoff sim
benches/schematic.toml headroom --corner tt,ss,ff`, 2026-12-21, second layout's cells): 122.6,
58.8, 74.8 mV. The drawn core: 261 extracted MOSFETs, 48,015 um2, DRC clean, LVS match
(`signoff run signoff/mdac_core.toml` in the same CI run: SIGNOFF PASS, the layout fault caught).
The planted Miller fault is caught at every corner (faults check of the same run). Crossings:
doc/crossings.md.

Open, each in signoff/pending with its figure: the op-amp's gain at ff, 1.08 V, 105 C (a device
leaves saturation at full swing); the weights at once after `ready` differ from those after twenty
conversions by up to 503 ppm at tt (design-review R5, first layout); CI took 322 CPU-minutes
against its 200-minute budget (49.4 minutes on 8 cores; doc/design-notes.md, CI time).

## Set-up

On a fresh machine of this project's kind (Debian with the EDA tools and the IHP SG13G2 kit under
`$PDK_ROOT`), two commands do all the set-up and the main work:

    make typ      # the whole converter on transistors at typical: eight held inputs, test mode
    make test     # unit tests, then `signoff run` whole on each configuration in signoff/

`.ci/run` installs what is missing (make, python3, tcl, tcllib), draws the core and builds the
logic from source, calls `make test`, and prints its wall time and the CPU minutes of every
process it ran (budget 200). The whole-converter benches of one make run share a pool of seven
deck slots (`ADC_DECK_POOL`, `ADC_DECK_SLOTS`), because ngspice runs beyond the cores cost CPU
time as well as wall time.

## Make targets

| target | what it does |
|---|---|
| `make typ` | the `convert` bench at tt: power-up deck (supply ramp, `ready`, first conversion judged), then in parallel from its node voltages the test mode with each pair order, the eight held inputs and a conversion after an idle stretch with every boost capacitor leaked; prints G_A, G_B, W, codes, gain, offset, straight-line error, supply current and each deck's cost |
| `make corners` | the same at ss and ff, and the op-amp's saturation margin on the schematic (`benches/schematic.toml`) |
| `make mc` | mismatch runs: comparator offset (30 fixed-seed samples), supply ripple (3 samples at tt and ss), and the whole converter on two mismatch samples with their own test-mode weights (`benches/convert_mc.toml`) |
| `make testmode CORNER=tt` | the tester sequence on transistors: the test mode at once after `ready` and again after twenty conversions, with G_A, G_B and W of each |
| `make core` | draws the MDAC core (`layout/mdac_core.py`, KLayout and the kit's PCells), then `signoff run signoff/mdac_core.toml`: DRC, LVS, extraction and the settling row on the extracted core |
| `make model` | **not built yet**: the real-number model does not exist; the target says so and fails |
| `make unit` | the project's own tests: bench measurements (tcltest and Python), the weight procedure, the recombination adder (Icarus), synthesis read of the logic (Yosys) |
| `make test` | `make unit`, then `signoff run` on each configuration in signoff/ |
| `make pending` | prints signoff/pending, the open items |

## Sign-off

`signoff` (installed at /opt/signoff) is a tool this project needs: it judges what the project has
built against the locked limits in `signoff/cyclic_adc.limits.toml`, a copy of the specification's
rows that the project never edits. Its last line is the verdict, and **only SIGNOFF PASS is signed
off**. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its
reason; the project is then not signed off. The project writes no check of its own in place of
signoff's; its benches (benches/) print the figures that signoff judges.

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: opamp, bootswitch, mdac_core, comparator, refladder, bias, clockgen, decision; `cyclic_adc.sp` wires them (included by decks) |
| `layout/mdac_core.py` | the KLayout script that draws the MDAC core |
| `rtl/` | `sequencer.sv` (phases, power-up wait, test mode, raw-decision stream), `recombine.sv` (recombination adder, weight word as a pin) |
| `tester/weight.tcl` | the tester's weight procedure: raw records in, G_A, G_B and W out |
| `benches/` | signoff benches (decks and Tcl command benches) and their measurement code; development configurations `crossings.toml`, `schematic.toml`, `convert_mc.toml` |
| `signoff/` | the sign-off configurations (`cyclic_adc.toml`, `mdac_core.toml`), the locked limits, `pending` |
| `tests/` | unit tests; `tests/cases/` inputs the project wrote; `tests/faults/` planted faults |
| `doc/` | `design_review.rst` (the design review's findings and the runs that cover them), `design-notes.md` (failures met, causes, fixes), `crossings.md` (block benches at the crossings), `mdac_core_layout.png` |

Reference: E. G. Soenen, "Error Modeling, Self-Calibration and Design of Pipelined Analog to
Digital Converters", dissertation, Texas A&M University, 1992, chapters VI.5 (estimation of the
DAC weights) and VIII.6 (forced DAC levels measured through the rest of the converter).
