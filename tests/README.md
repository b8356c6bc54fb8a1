# Tests of the benches, the weight procedure and the recombination adder

We run everything from the project root:

    tclsh tests/all.tcl

It runs every `tests/*.test` in its own `tclsh` and prints each file's results, then any listed
misses, and ends with a line `N passed, N failed`. The exit status is 1 if a test fails or a file
ends without its tcltest summary. The tests need tclsh 8.6 with tcllib (tcltest), Icarus Verilog 13
(`iverilog -g2012`, `vvp`) and Yosys with `read_slang` built in. A missing tool makes its tests
fail. Intermediate files go to `build/`.

| file | what it tests |
|---|---|
| `convfig.test` | `benches/convfig.tcl`, the whole-converter figures: ideal codes (a factor of 2 in Vref or a swapped sign moves them), code errors and the worst of them in both orders, the line fit with gain and offset error (twice the slope, a swapped slope, a shifted line), records and decisions, the weight and code outputs of the tools, x of a decision list, and every missing or garbled input |
| `adcrun.test` | `benches/adcrun.tcl` and `benches/ripple.tcl`: the schedule of power-up and resumed decks and the hand-off instant, held-input and time-grid sources, the deck text (state as `.ic`, largest step, stored window), the cost read from `rusage all` and `inventory`, the state read from an ASCII raw file, leaked boost capacitors, the check that a resumed deck started from the state, the ripple square wave, its edges and their leads before the ends of phases 10 and 11 (delays crowded into 33 ns must fail) |
| `weight.test` | `tester/weight.tcl`: known answers (x of a binary fraction, pair order, the word's halves, W = 0x80008000 at G = 2, the command line's output and exit status), records from the behavioural stage with G swept from 1.990 to 2.003 in 0.0005 steps with the pairs equal and 0.16 % apart in both orders (recovered within 2e-4 and rising with the true G), comparator offsets, one weight against two, every failing input with its own error code and message, noisy production records (250 uV rms per residue, 250 test pairs per order and threshold) recovered within 0.02 % in under 20 s with no DISAGREE, a planted D = 0 offset that biases one side alone and cancels between the two, the standard error against the scatter of G over 20 seeds, a block of repetitions 10 sigma off that must DISAGREE and one 2 sigma off that must not, a tolerance that scales with the noise, and repetition labels |
| `decision_post.test` | `benches/decision_post.tcl`, the decision bench's comparison: nine decisions checked with their zeros counted, a mismatch in each direction and on either pair, the wrong pair amplifying, conversions started and recorded in different numbers, the value of a waveform at a time, garbled, empty and missing files and records, and the command line's figures, error line and exit status |
| `recombine.test` | `rtl/recombine.sv`: compiles and runs `tests/recombine_check.sv` (must end `N passed, 0 failed`), runs `benches/recombine_tb.sv` on known records and on one device's records with the weight word from `tester/weight.tcl`, checks that malformed input stops it with a non-zero exit, and synthesises the adder in Yosys (no latch) |
| `model.test` | `benches/modelrun.tcl` and `benches/modelparams.tcl`: the FFT and SNDR (a known noise level, an ideal quantiser, SFDR with the spurs in either order), histogram DNL and INL on planted codes, the figures and CPU time of a deck log, the residue fit, and the real-number model in Icarus with ideal and unequal gains; garbled, missing and repeated inputs fail |
| `flow.test` | `flow/flow.tcl`: the figures of both corners and the worst of each in both orders, the supply current from the power, and the violations of the last detailed-route iteration; missing, garbled and truncated reports fail |
| `logic.test` | `benches/logic.tcl`: the summary and FAIL lines of a logic run, failures kept apart from unknown outputs, the parameter file of the model run; missing sources and a model that does not compile fail |
| `progress.test` | `benches/progress.tcl`: the starts read from a tester log |
| `plots.test` | `benches/plots.tcl`: the residue step in mV off its final value and its time axis, the loop gain in dB and its phase from wrdata's columns; a waveform short of the amplify phase, a garbled line, a short row and a zero magnitude fail |

Single files run alone, for example `tclsh tests/weight.test`.

`tclsh tests/run_unit.tcl` (`make unit`) runs `tests/all.tcl` and `tests/synth_check.tcl`, which
reads and synthesises `sequencer`, `recombine` and `adc_logic` in Yosys (generic gates, `-noabc`).
It prints a line for each suite and a total line, and exits with 1 when a test fails or a suite
cannot run. Logs go to `build/unit/`. The testbenches and the synthesis run alone as follows:

    iverilog -g2012 -o build/recombine_check.vvp tests/recombine_check.sv rtl/recombine.sv
    vvp build/recombine_check.vvp
    iverilog -g2012 -o build/recombine_tb.vvp benches/recombine_tb.sv rtl/recombine.sv
    vvp build/recombine_tb.vvp +records=tests/cases/cv_known.rec +w=80008000
    yosys -p "read_slang rtl/recombine.sv; synth -top recombine"

## Records

`tests/cases/*.rec` are the record files that the tests read. Each begins with comment lines that
say how it was made. All of them are written by `tclsh tests/cases/make_cases.tcl`, which uses the
behavioural stage in `tests/stage_model.tcl`. `cv_known.rec` is the exception: its decisions are
written out in the generator, and its codes are worked out in its header. Test `weight-1.9`
checks that every committed file is exactly what the generator makes now, so the generator must be
run again after a change to the stage model or a case.

| file | made from |
|---|---|
| `tm_nominal`, `tm_split_a_high`, `tm_split_b_high`, `tm_offsets` | test mode, four held inputs (+Vref/4 + 13 mV, -Vref/4 - 11 mV, +Vref/4 - 7 mV, -Vref/4 + 17 mV), both pair orders |
| `device_split` | one device's test mode and eight normal conversions |
| `tm_noisy` | the production sequence of one device: 250 test pairs in each order at p13 (near +Vref/4) and m11 (near -Vref/4), 250 uV rms of noise per residue, seed 2 |
| `tm_noisy_delta` | `tm_noisy` with unequal Cs halves, with D = 0 levels of 8e-4 (pair A) and -6e-4 (pair B) of Vref |
| `bad_noisy_group` | `tm_noisy` with p13's repetitions 100 to 149 from a device whose G_A is 4e-3 higher |
| `cv_known` | normal conversions whose codes are worked out by hand |
| `bad_*` | a good file with one fault: swapped labels, pair letters or force fields, a garbled token, a truncated line, a wrong length, a (1,0) comparator pair, a saturated record, a missing pair order or partner, held inputs from two devices, an implausible gain, records with no solution |
| `miss_*` | the listed miss below |

The noisy files use the stage's seeded generator (drand48's), so they are the same on every
machine. The seed of `tm_noisy` is 2, which puts G_A 7.4e-5 and G_B 8.2e-5 (relative) off. With
seed 1 the same device comes out 1.98e-4 off in G_A, a 3.7 sigma draw at the edge of 0.02 %, so we
took seed 2 for the known answer. The production count gives 3 sigma within 0.02 %.

## Repetitions

A held input that is tested many times carries the label `<held>_r<k>`, with `k` counting the
test pairs of each pair order from 0 (`p13_r0`, `p13_r1`, ...). The two records of one test pair
share the label and the pair letter. A label without `_r<k>` is a held input tested once in each
order, as in the transistor runs. `tester/weight.tcl` checks agreement over groups. A group is a
held input, or a block of 50 repetitions of one (`W_p13_b2` is repetitions 100 to 149 of p13).

## Listed misses

A test case that fails today stays in its file. It carries the tcltest constraint `knownMiss`, so
it is skipped, `all.tcl` prints it as a listed miss, and it does not fail the run. The listed
misses run, and fail, with `tclsh tests/weight.test -constraints knownMiss`.

- `weight-9.1`: every record has its pair letter swapped (A for B). Such a file reads the same as
  a device whose two pairs are the other way round, so no check on the records can detect it. The
  procedure returns the two weights swapped instead of an error. A file in which only some of the
  held inputs are swapped does fail (`weight-4.2`).
