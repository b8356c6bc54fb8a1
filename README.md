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

All figures are **schematic** (transistor-level cells with junction areas and estimated wire
loads, ngspice, noiseless transient). None is extracted yet (the core is not drawn) and none comes
from the model (not built yet). Run: the first full `signoff run signoff/cyclic_adc.toml` of `.ci/run` on a
clean clone, 2026-12-20, unless a row names another; ripple from `signoff sim
signoff/cyclic_adc.toml ripple --corner tt,ss --samples 3`, 2026-12-20.

| row (limit) | tt | ss | ff | status |
|---|---|---|---|---|
| function_tt: worst code error of 8 held inputs, tt (<= 4 LSB) | 0 LSB | - | - | met |
| function: the same, every corner (<= 8 LSB) | 0 LSB | not run in CI (see below) | 1 LSB | open at ss |
| linearity: worst distance from the fitted line (<= 2 LSB) | 0.000 LSB | not run in CI | 0.456 LSB | open at ss |
| supply_current: average VDD current at 500 kS/s, tt (<= 1000 uA) | 553.9 uA (logic share not included: no flow yet) | - | (854 uA) | met |
| settling: residue error 75 ns into amplify, ss (<= 0.5 mV) | (0.0007 mV) | 0.185 mV | (0.010 mV) | met (schematic; extracted pending) |
| mdac_phase_margin (>= 60 deg) | 85.5 deg | 85.4 deg | no figure | open: ff operating point (the planted Miller-capacitor fault aims here and cannot be judged until ff passes) |
| cmfb_phase_margin (>= 50 deg) | 54.7 deg | 57.7 deg | no figure | open: ff operating point |
| bias_startup: worst of 1 us and 100 us ramps (<= 10 us) | 0 us | 0.90 us | 0 us | met |
| bias_on: Iref at the end (>= 1 uA) | 10.33 uA | 6.48 uA | 16.33 uA | met |
| comparator_offset_pos: 3 sigma, 30 samples, tt (<= 60 mV) | 31.6 mV (mean -3.1 mV) | - | - | met |
| comparator_offset_neg: 3 sigma, 30 samples, tt (<= 60 mV) | 33.5 mV (mean +1.75 mV) | - | - | met |
| supply_ripple: worst code move, 3 mismatch samples, 6 ripple delays (<= 1 LSB) | 0 LSB (x from the decisions: 0.000 LSB) | not run in CI | - | open at ss |
| model_agreement, model_sndr, model_sndr_750k (stretch) | - | - | - | open: the model is not built |
| logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | - | - | - | open: the logic bench and the flow are not built |

Project rows (architecture budgets and design-review findings):

| row (limit) | tt | ss | ff | status |
|---|---|---|---|---|
| decision_capture: recorded decision != DAC value used (= 0), 27 strobes through the trip point | 0 | 0 | 0 | met |
| switch_ron_in: input switch (<= 2000 ohm) | 1168 | 1798 | 1099 | met |
| switch_ron_fb: Cf to output (<= 1000 ohm) | 394 | 575 | 260 | met |
| switch_ron_top: top plate to VCMI (<= 1000 ohm) | 248 | 951 | 153 | met |
| switch_ron_sum: top plate to summing node (<= 1000 ohm) | 303 | 1094 | 195 | open at ss |

The whole-converter benches (convert, ripple) do not run at ss in CI: a deck there takes 60 to 90
minutes on this machine (doc/design-notes.md, "CI time"); `make corners` and `make mc` run them.
In the first CI run, before that limit, the ss normal conversions recombined with the nominal
weight word came within 3 LSB of ideal, but the first conversion after `ready` read code 256 for
an input of code 45 (design-review R5, open).

Test mode at tt (same run): G_A = 1.997401, G_B = 1.997076, W = 0x8030802B; at ff G_A = 1.994493,
G_B = 1.992697, W = 0x8078805A. Gain error -0.0000 % (tt), -0.169 % (ff); offset 0.000 LSB (tt),
0.137 LSB (ff); REFP - REFN at the pins 499.57 mV (tt). Figures in brackets come from a corner
the locked row does not name: supply current at ff from the same run; settling at tt and ff from
the same settle deck run by `signoff sim` at tt and ff on 2026-12-20 in a development
configuration with the same cells.

## Set-up

On a fresh machine of this project's kind (Debian with the EDA tools and the IHP SG13G2 kit under
`$PDK_ROOT`), two commands do all the set-up and the main work:

    make typ      # the whole converter on transistors at typical: eight held inputs, test mode
    make test     # unit tests, then `signoff run` whole on each configuration in signoff/

`.ci/run` installs what is missing (make, python3, tcl, tcllib), draws the core and builds the
logic from source, calls `make test`, and prints its wall time and the CPU minutes of every
process it ran (budget 200).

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
