# paced-cyclic-adc

A 10-bit, 500 kS/s cyclic (recycling) ADC in IHP SG13G2 for the diagnostic monitor of an
optical-link transceiver. It converts laser bias, received power, temperature and supply readings
while the link logic beside it switches. One fully differential 1.5-bit MDAC is reused for nine
residue amplifications, and two capacitor pairs alternate, so that one samples the residue while
the other amplifies. A SystemVerilog sequencer has a test mode in which a production tester
measures the true gain of each capacitor pair. A Tcl procedure turns those records into the weight
word of the recombination adder, so op-amp gain and capacitor-ratio errors calibrate out. The
datasheet is doc/datasheet.md.

## Key parameters

| parameter | min | typical | max | limit | source |
|---|---|---|---|---|---|
| resolution | | 10 bit | | | |
| conversion rate | | 500 kS/s | | | 10 MHz clock, 20 phases |
| supply | 1.08 V | 1.2 V | 1.32 V | | |
| temperature | -40 C | 27 C | 105 C | | |
| full scale | | 1.0 Vpp differential | | | REFP - REFN = 0.5 V |
| SNDR, -1 dBFS sine, 500 kS/s (model, ss) | 58.24 dB | | | >= 57 dB at ss | model, extracted parameters |
| SNDR at 750 kS/s, 15 MHz clock (model, ss; stretch) | 58.24 dB | | | >= 57 dB | model, extracted parameters |
| INL, DNL (model, ss, ramp histogram) | | | 0.39 LSB, 0.48 LSB | | model, extracted parameters |
| code error of eight held inputs | 0 LSB (ff) | 1 LSB (tt) | 1 LSB (ss) | <= 8 LSB (tt <= 4) | transistors, extracted core |
| distance from the fitted line | 0.000 LSB (ff) | 0.576 LSB (tt) | 0.576 LSB (tt) | <= 2 LSB | transistors, extracted core |
| model code against transistor code | | 1 LSB | 1 LSB | <= 1 LSB | model and transistors |
| supply current at 500 kS/s, tt | | 749 uA (533 analog, 216 logic) | | <= 1000 uA | transistors and the routed logic's power report |
| residue error 75 ns into amplify, ss | | 0.031 mV | | <= 0.5 mV | extracted core |
| MDAC / CMFB loop phase margin | 72.3 / 55.0 deg (ff) | 72.4 / 55.5 deg (tt) | 72.8 / 56.6 deg (ss) | >= 60 / 50 deg | extracted core |
| comparator offset, mean +- 3 sigma, 30 samples | -40.9 mV | | +36.9 mV | within +-60 mV | schematic |
| bias start-up after the supply ramp | 0 us | | 0.90 us (ss) | <= 10 us | schematic |

Every figure comes from the CI run of 2026-12-21 on commit f642698, described under Results; the
model's, the transistors' and the logic's figures are told apart in the source column.

## Ports

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V), analog blocks and logic |
| `vinp`, `vinn` | analog in | differential input, 1.0 Vpp full scale, 0.6 V common mode |
| `refp`, `refn` | analog in | reference, 0.85 V and 0.35 V; `refn` is also the sampling common mode |
| `clk` | in | 10 MHz clock, one phase a period |
| `rst_n` | in | asynchronous reset, active low |
| `start` | in | converts back to back while high, once `ready` is high |
| `test`, `test_pair`, `test_side` | in | test-pair request, taken when a conversion starts; the pair that takes the forced first decision (0 = A); the held input's side (1 = near +Vref/4) |
| `w[31:0]` | in | weight word {g_B, g_A}, each unsigned Q0.16, g = 1/G |
| `ready` | out | high 60 clock periods after reset |
| `code[9:0]`, `code_valid` | out | code of a normal conversion and its one-period strobe |
| `stream_high`, `stream_low` | out | raw decision, comparator bits (11 = +1, 01 = 0, 00 = -1) |
| `stream_valid`, `stream_first`, `stream_last` | out | a decision this period, D1, the last decision |
| `stream_pair` | out | the pair whose weight applies to this decision (0 = A) |
| `test_busy` | out | a test pair is in progress |

The analog ports belong to `cells/cyclic_adc.sp`, the logic ports to `rtl/adc_logic.sv`.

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

The core of the MDAC (op-amp, both capacitor pairs, switches) is drawn, and every transistor row
simulates its **extraction** (capacitance only). The comparators, reference ladder, bias, clockgen
and decision block are **schematic** (junction areas, estimated wire loads). Transients are
noiseless. The **model** rows run the real-number model with parameters from block decks on the
extracted core at the same corner. Run: the CI run of 2026-12-21 (`.ci/run` on a clean clone of
commit f642698, `signoff run signoff/cyclic_adc.toml`; 79.0 minutes on 8 cores), unless a
cell names another.

| row (limit) | tt | ss | ff | source | status |
|---|---|---|---|---|---|
| function_tt: code error of 8 held inputs, tt (<= 4 LSB) | 1 LSB | - | - | extracted core | met |
| function: the same, every corner (<= 8 LSB) | 1 LSB | 1 LSB | 0 LSB | extracted core | met |
| linearity: worst distance from the fitted line (<= 2 LSB) | 0.576 LSB | 0.401 LSB | 0.000 LSB | extracted core | met |
| model_agreement: model code - transistor code (<= 1 LSB) | 1 LSB | 1 LSB | 1 LSB | model and extracted core | met |
| supply_current: VDD current at 500 kS/s, tt (<= 1000 uA) | 533.1 uA, 748.9 uA with the logic's 215.8 uA | - | - | extracted core; logic from the flow | met |
| settling: residue error 75 ns into amplify, ss (<= 0.5 mV) | - | 0.031 mV | - | extracted core | met |
| mdac_phase_margin (>= 60 deg) | 72.4 deg | 72.8 deg | 72.3 deg | extracted core | met |
| cmfb_phase_margin (>= 50 deg) | 55.5 deg | 56.6 deg | 55.0 deg | extracted core | met |
| bias_startup: worst of 1 us and 100 us ramps (<= 10 us) | 0 us | 0.90 us | 0 us | schematic | met |
| bias_on: Iref at the end (>= 1 uA) | 10.33 uA | 6.48 uA | 16.33 uA | schematic | met |
| comparator_offset_pos: mean +- 3 sigma, 30 samples, tt (<= 60 mV) | -28.2 to +36.9 mV | - | - | schematic | met |
| comparator_offset_neg: mean +- 3 sigma, 30 samples, tt (<= 60 mV) | -40.9 to +27.0 mV | - | - | schematic | met |
| supply_ripple: worst code move, 3 mismatch samples (<= 1 LSB) | 0, 0, 0 LSB | 0, 0, 0 LSB | - | extracted core | met |
| model_sndr: -1 dBFS sine, 500 kS/s, ss (>= 57 dB) | - | 58.24 dB | - | model | met |
| model_sndr_750k: the same at 750 kS/s, 15 MHz clock (stretch, >= 57 dB) | - | 58.24 dB | - | model | met |
| logic_bench, logic_reset: failures, unknown outputs after reset (= 0) | 0, 0 | - | - | RTL around the model | met |
| flow_setup_slack, flow_hold_slack (>= 0 ns), flow_violations (= 0) | 27.13 ns, 0.146 ns, 0 | - | - | routed logic, slow and fast | met |

Project rows (architecture budgets, design-review findings, crossings):

| row (limit) | tt | ss | ff | source | status |
|---|---|---|---|---|---|
| decision_capture: recorded decision != DAC value used (= 0) | 0 | 0 | 0 | schematic | met |
| switch_ron_in: input switch (<= 2000 ohm) | 600 | 980 | 542 | extracted core | met |
| switch_ron_fb: Cf to output (<= 1000 ohm) | 194 | 319 | 126 | extracted core | met |
| switch_ron_top: top plate to VCMI (<= 1000 ohm) | 198 | 614 | 135 | extracted core | met |
| switch_ron_sum: top plate to summing node (<= 1000 ohm) | 194 | 598 | 133 | extracted core | met |
| first_error_lsb: first conversion after `ready` (<= 8 LSB) | 0 | 3 | 1 | extracted core | met |
| idle_error_lsb: conversion after an idle stretch, boost capacitors leaked (<= 8 LSB) | 0 | 0 | 0 | extracted core | met |
| opamp_gain_ff_low_supply: ff, 1.08 V, 105 C (>= 60 dB) | - | - | no value: the loop bench stops, output CM 10.4 mV off VCMO | extracted core | open |
| settling_ff_cold: ff, 1.32 V, -40 C (<= 0.5 mV) | - | - | 0.042 mV | extracted core | met |

Test mode (same run): tt G_A = 1.996883, G_B = 1.996811, W = 0x80348033; ss G_A = 1.996975, G_B = 1.995880, W = 0x80448032; ff G_A = 1.995385, G_B = 1.995111, W = 0x8050804C. The drawn core: 226 extracted devices, DRC clean, LVS match
(`signoff run signoff/mdac_core.toml` in the same CI run: SIGNOFF PASS, the layout fault caught). Each planted fault is caught:
the Miller capacitors at a tenth (loop), the capacitor array's dummy ring a column too wide (LVS)
and the last decision recombined with the other pair's weight (logic testbench). Crossings:
doc/crossings.md.

Open, each in signoff/pending with its figure: the op-amp's gain at ff, 1.08 V, 105 C (a device
leaves saturation at full swing); a second planted circuit fault that moves the model's SNDR below
its limit was not found; the weights at once after `ready` differ from those after twenty
conversions by up to 503 ppm at tt on the first layout (design-review R5); CI took 421.2
CPU-minutes against its 200-minute budget.

## Set-up

On a fresh machine of this project's kind (Debian with the EDA tools and the IHP SG13G2 PDK under
`$PDK_ROOT`), two commands do all the set-up and the main work:

    make typ      # the whole converter on transistors at typical: eight held inputs, test mode
    make test     # unit tests, then `signoff run` whole on each configuration in signoff/

`.ci/run` installs what is missing (make, tcl, tcllib, git, patch), draws the core and builds the
logic from source, calls `make test`, and prints its wall time and the CPU minutes of every
process it ran (budget 200). The whole-converter benches of one make run share a pool of five
deck slots (`ADC_DECK_POOL`, `ADC_DECK_SLOTS`). More ngspice runs than that cost CPU time as well
as wall time, because each one runs slower on a busy machine.

## Make targets

| target | what it does |
|---|---|
| `make typ` | the `convert` bench at tt: a power-up deck (supply ramp, `ready`, first conversion judged), then in parallel from its node voltages the test mode with each pair order, the eight held inputs and a conversion after an idle stretch with every boost capacitor leaked; then the model on the same inputs with this run's weight word; prints G_A, G_B, W, codes, gain, offset, straight-line error, model agreement, supply current and each deck's cost |
| `make corners` | the same at ss and ff, and the op-amp's saturation margin on the schematic (`benches/schematic.toml`) |
| `make mc` | mismatch runs: comparator offset (30 fixed-seed samples), supply ripple (3 samples at tt and ss), and the whole converter on two mismatch samples with their own test-mode weights from held inputs near both thresholds (`benches/convert_mc.toml`) |
| `make testmode CORNER=tt` | the tester sequence on transistors: the test mode at once after `ready` and again after twenty conversions, with G_A, G_B and W of each |
| `make core` | draws the MDAC core (`layout/mdac_core.py`, KLayout and the PDK's PCells), then `signoff run signoff/mdac_core.toml`: DRC, LVS, extraction and the settling row on the extracted core |
| `make model` | the model bench at ss on the extracted core: the parameter decks, the model's own test mode with the production count, SNDR of a -1 dBFS sine at 10 and 15 MHz, INL and DNL from a ramp histogram, each parameter with the deck it came from |
| `make flow` | the logic through the PDK's stock OpenROAD flow at slow and fast: slack, route violations, cells, area and the logic's supply current at 10 MHz |
| `make plots` | the datasheet's plots at ss (model spectrum, INL and DNL, residue step, loop gain, layout) into `doc/`, drawn by gnuplot |
| `make unit` | the project's own tests (Tcl, Icarus, Yosys) |
| `make test` | `make unit`, then `signoff run` on each configuration in signoff/ |
| `make pending` | prints signoff/pending, the open items |

## Sign-off

`signoff` (installed at /opt/signoff) is a tool this project needs. It judges what the project has
built against the locked limits in `signoff/cyclic_adc.limits.toml`, a copy of the specification's
rows that the project never edits. Its last line is the verdict, and **only SIGNOFF PASS is signed
off**. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its
reason, and the project is then not signed off. The project writes no check of its own in place
of signoff's. Its benches print the figures that signoff judges.

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: opamp, bootswitch, mdac_core, comparator, refladder, bias, clockgen, decision; `cyclic_adc.sp` wires them for the decks |
| `layout/mdac_core.py` | the KLayout script that draws the MDAC core |
| `rtl/` | `sequencer.sv` (phases, power-up wait, test mode, decision stream), `recombine.sv` (recombination adder), `adc_logic.sv` (the two together: the converter's logic) |
| `model/` | the real-number SystemVerilog model: `mdac_model.sv` (stage, comparators, decision capture), `adc_model.sv` (with the RTL), `model_tb.sv` (its tester) |
| `tester/weight.tcl` | the tester's weight procedure: raw records in, G_A, G_B, their standard errors and W out |
| `benches/` | signoff benches (decks and Tcl command benches) and their measurement code; development configurations `crossings.toml`, `schematic.toml`, `convert_mc.toml`; `plots.tcl` |
| `flow/` | the OpenROAD flow script of the logic, its configuration, constraints and hooks |
| `signoff/` | the sign-off configurations (`cyclic_adc.toml`, `mdac_core.toml`), the locked limits, `pending` |
| `tests/` | unit tests; `tests/cases/` inputs the project wrote; `tests/faults/` planted faults |
| `doc/` | `datasheet.md` and its plots, `design_review.rst` (the design review's findings and the runs that cover them), `design-notes.md` (failures met, causes, fixes), `crossings.md` (block benches at the crossings) |

Reference: E. G. Soenen, "Error Modeling, Self-Calibration and Design of Pipelined Analog to
Digital Converters", dissertation, Texas A&M University, 1992, chapters VI.5 (estimation of the
DAC weights) and VIII.6 (forced DAC levels measured through the rest of the converter).
