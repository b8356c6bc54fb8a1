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

RESULTS-TABLE

## Set-up

On a fresh machine of this project's kind (Debian with the EDA tools and the IHP SG13G2 kit under
`$PDK_ROOT`), two commands do all the set-up and the main work:

    make typ      # the whole converter on transistors at typical: eight held inputs, test mode
    make test     # unit tests, then `signoff run` whole on each configuration in signoff/

`.ci/run` installs what is missing (make, python3, tcl, tcllib), builds the logic from source and
calls `make test`.

## Make targets

| target | what it does |
|---|---|
| `make typ` | the `convert` bench at tt: supply ramp, `ready`, dummy conversion, the test mode with each pair order, eight held inputs; prints G_A, G_B, W, codes, gain, offset, straight-line error and supply current |
| `make corners` | the same at ss and ff |
| `make mc` | mismatch runs: comparator offset (30 fixed-seed samples) and supply ripple (3 samples at tt and ss) |
| `make testmode CORNER=ss` | the tester sequence on transistors at one corner: G_A, G_B and the weight word |
| `make core` | **not built yet**: the drawn MDAC core (KLayout script, DRC, LVS, extracted benches) does not exist; the target says so and fails |
| `make model` | **not built yet**: the real-number model does not exist; the target says so and fails |
| `make unit` | the project's own tests: bench measurements (Python), the weight procedure (tcltest), the recombination adder (Icarus), synthesis read of the logic (Yosys) |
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
| `rtl/` | `sequencer.sv` (phases, power-up wait, test mode, raw-decision stream), `recombine.sv` (recombination adder, weight word as a pin) |
| `tester/weight.tcl` | the tester's weight procedure: raw records in, G_A, G_B and W out |
| `benches/` | signoff benches (decks and command scripts) and their measurement code |
| `signoff/` | the sign-off configuration, the locked limits, `pending` |
| `tests/` | unit tests; `tests/cases/` inputs the project wrote; `tests/faults/` planted faults |
| `doc/` | `review.md` (the design review's findings and the runs that show each fixed), `design-notes.md` (failures met, causes, fixes) |

Reference: E. G. Soenen, "Error Modeling, Self-Calibration and Design of Pipelined Analog to
Digital Converters", dissertation, Texas A&M University, 1992, chapters VI.5 (estimation of the
DAC weights) and VIII.6 (forced DAC levels measured through the rest of the converter).
