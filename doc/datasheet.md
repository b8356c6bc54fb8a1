# paced-cyclic-adc datasheet

paced-cyclic-adc is a 10-bit, 500 kS/s cyclic ADC in IHP SG13G2 for the diagnostic monitor of an
optical-link transceiver. One fully differential 1.5-bit MDAC is reused for nine residue
amplifications. Two capacitor pairs take turns, so that one samples the residue while the other
amplifies it. A two-stage Miller op-amp with switched-capacitor common-mode feedback, two StrongARM
comparators at +Vref/4 and -Vref/4 and a beta-multiplier bias make up the analog part. The
sequencer and the recombination adder are synthesised logic.

The stage gain of each capacitor pair is measured once by the production tester through a test
mode. The tester writes the resulting weight word into the adder, so op-amp gain and capacitor
ratio errors do not reach the code.

## Pins

| pin | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V), analog blocks and logic |
| `vinp`, `vinn` | analog in | differential input, 1.0 Vpp full scale at `refp` - `refn` = 0.5 V, common mode 0.6 V |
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

## Timing

A phase is one clock period (100 ns at 10 MHz). A normal conversion takes 20 phases: ten track
phases in which one capacitor pair samples VIN while the other holds around the op-amp, nine
amplify phases in which the pairs take turns, and a capture phase that reads the last decision and
returns the pairs to tracking. Every switch edge is timed from the rising clock edge by clockgen.
The sequencer's levels change inside clockgen's 2.5 ns gap after that edge, so no switch sees them
change.

`start` is sampled on the falling clock edge in the middle of the last phase. While it stays
high the conversions run back to back at 500 kS/s. `code_valid` is high for one period, in phase 3
of the next conversion (200 ns after the conversion ends), and `code` holds until the next pulse.

The decision stream changes on the falling clock edge, in the middle of a phase. `stream_valid` is
high for each decision, `stream_first` marks D1 and `stream_last` the last one, and `stream_pair`
names the pair whose weight applies. The two comparator bits read 11 for +1, 01 for 0 and 00 for -1.

## Test mode and the weight word

Each capacitor pair p has a true interstage gain G_p near 2, which op-amp gain and capacitor
mismatch move by up to a few tenths of a percent. The recombination adder weighs decision i with
the product of g = 1/G of the pairs that amplified the residues before it:

    w = 1, x = 0; for each decision: w' = g_p w; x = x + D (w - w'); w = w'
    code = clamp(floor(512 (1 + x)), 0, 1023)

A test pair converts one held input twice, with the first decision forced to the lower and then
the upper of its two neighbouring values and twenty decisions after it. Both records saw the same
input, so the weights are those for which every pair of records gives the same x. The tester's
procedure (tester/weight.tcl) solves for g_A and g_B by least squares over all records, both pair
orders and both thresholds, and prints G_A, G_B, the standard error of each, and W.

The production sequence is:

1. Hold VIN at +Vref/4 + 13 mV. Run about 250 test pairs with `test_pair` = 0 and 250 with
   `test_pair` = 1, `test_side` = 1, and record each conversion's stream.
2. Hold VIN at -Vref/4 - 13 mV and repeat with `test_side` = 0.
3. Label both records of each test pair with the held input and its repetition (`p13_r0`,
   `p13_r1`, ...), run `tclsh tester/weight.tcl RECORDS` and write W into the weight register.

The two thresholds cancel an offset of the D = 0 level from unequal Cs halves. The procedure sets
its agreement tolerance from the scatter it measures and fails a record set that disagrees with
itself. One test pair takes 6.2 us, so the whole sequence takes about 6 ms.

The adder keeps 28 fraction bits. After N decisions its x lies within N^2 2^-28 of the
real-number formula (3.7e-7 for a normal conversion), so the code equals the formula's code except
within that distance of a code edge.

## Results

Every transistor figure simulates the drawn MDAC core extracted (capacitance only) with the other
blocks as schematics, in noiseless transients. Model figures come from the real-number model with
parameters taken by block decks from the extracted core at the same corner. All figures come from
the CI run of 2026-12-21 (`.ci/run` on a clean clone of commit f642698, `signoff run
signoff/cyclic_adc.toml`) unless a row says otherwise.

| figure | tt | ss | ff | min | max | limit | source |
|---|---|---|---|---|---|---|---|
| code error of eight held inputs | 1 | 1 | 0 | 0 | 1 | <= 8 LSB (tt <= 4) | extracted core |
| distance from the fitted line (LSB) | 0.576 | 0.401 | 0.000 | 0.000 | 0.576 | <= 2 LSB | extracted core |
| gain error (%) | -0.089 | -0.143 | 0.000 | -0.143 | 0.000 | | extracted core |
| offset error (LSB) | 0.256 | 0.510 | 0.000 | 0.000 | 0.510 | | extracted core |
| model code - transistor code (LSB) | 1 | 1 | 1 | 1 | 1 | <= 1 LSB | model and extracted core |
| first conversion after `ready` (LSB) | 0 | 3 | 1 | 0 | 3 | <= 8 LSB | extracted core |
| conversion after a leaked idle stretch (LSB) | 0 | 0 | 0 | 0 | 0 | <= 8 LSB | extracted core |
| transistors' supply current (uA) | 533.1 | 344.0 | 822.0 | 344.0 | 822.0 | <= 1000 uA at tt | extracted core |
| residue error 75 ns into amplify (mV) | - | 0.031 | 0.042 (1.32 V, -40 C) | 0.031 | 0.042 | <= 0.5 mV | extracted core |
| MDAC loop phase margin (deg) | 72.4 | 72.8 | 72.3 | 72.3 | 72.8 | >= 60 deg | extracted core |
| CMFB loop phase margin (deg) | 55.5 | 56.6 | 55.0 | 55.0 | 56.6 | >= 50 deg | extracted core |
| op-amp gain at full swing (dB) | 66.8 | 67.0 | 65.5 | 65.5 | 67.0 | >= 60 dB | extracted core |
| op-amp gain, ff at 1.08 V, 105 C | - | - | no value | - | - | >= 60 dB | extracted core, open |
| input switch R_on (ohm) | 600 | 980 | 542 | 542 | 980 | <= 2000 ohm | extracted core |
| Cf, top-plate and summing-node switch R_on (ohm) | 198 | 614 | 135 | 126 | 614 | <= 1000 ohm | extracted core |
| bias start-up (us) | 0 | 0.90 | 0 | 0 | 0.90 | <= 10 us | schematic |
| bias current at the end of the ramp (uA) | 10.33 | 6.48 | 16.33 | 6.48 | 16.33 | >= 1 uA | schematic |
| comparator offset at +Vref/4, mean +- 3 sigma (mV) | -28.2, +36.9 | - | - | -28.2 | +36.9 | within +-60 mV | schematic, 30 samples |
| comparator offset at -Vref/4, mean +- 3 sigma (mV) | -40.9, +27.0 | - | - | -40.9 | +27.0 | within +-60 mV | schematic, 30 samples |
| code move under 30 mVpp supply ripple (LSB) | 0, 0, 0 | 0, 0, 0 | - | 0 | 0 | <= 1 LSB | extracted core, 3 samples |
| SNDR, -1 dBFS sine, 500 kS/s (dB) | - | 58.24 | - | 58.24 | 58.24 | >= 57 dB at ss | model |
| SNDR at 750 kS/s, 15 MHz clock (dB) | - | 58.24 | - | 58.24 | 58.24 | >= 57 dB (stretch) | model |
| SFDR (dB) | - | 75.5 | - | | | | model |
| INL, DNL (LSB) | - | 0.39, 0.48 | - | | | | model |
| setup slack, hold slack (ns) | 27.13 (slow), 0.146 (fast) | | | | | >= 0 ns | routed logic |
| route violations | 0 | | | | | = 0 | routed logic |

The model's noise is an estimate from `.noise` (kT/C and the op-amp), drawn as a seeded Gaussian
per sample, 182 uV rms at ss, because the transistor transients are noiseless. Its weight word
comes from its own test mode with the production count of test pairs (250 per pair order and
threshold) and noise on.

The weight words of the same run, from one test pair per order near +Vref/4 (noiseless):

| corner | G_A | G_B | W |
|---|---|---|---|
| tt | 1.996883 | 1.996811 | 0x80348033 |
| ss | 1.996975 | 1.995880 | 0x80448032 |
| ff | 1.995385 | 1.995111 | 0x8050804C |

## Supply current

The transistors draw 533.1 uA at tt while converting at 500 kS/s (convert bench, extracted core,
the CI run named above). The synthesised logic adds 215.8 uA at 10 MHz, from the routed design's power report
with the typical library (flow bench, the same run), for 748.9 uA in all against the 1 mA limit.
The logic's figure assumes held test inputs and weight word and decisions that toggle half a time
a cycle.

## Plots

All plots are at ss (1.08 V, -40 C) and come from `make plots` (2026-12-21, on the circuits of commit f642698).

![Spectrum of a -1 dBFS sine, model at ss](model_fft.png)

The spectrum of a 4,096-point coherent -1 dBFS sine at 500 kS/s from the model, with parameters
from the block decks on the extracted core and the weight word from the model's own noisy test mode.

![INL and DNL, model at ss](model_inl_dnl.png)

INL (end point) and DNL from a 32,768-step ramp histogram through the model.

![Residue settling at ss, extracted core](settle_ss.png)

The residue after a 1 V differential step on the extracted core, in mV off its final value. The
dashed line marks 75 ns into the amplify phase.

![MDAC loop gain at ss, extracted core](loop_bode.png)

The differential loop gain with the switches held in the first amplify state, on the extracted
core.

![The drawn MDAC core](mdac_core_layout.png)

The drawn MDAC core: the op-amp, both capacitor pairs in one common-centroid array with a dummy
ring, and the switches with their boost circuits.
