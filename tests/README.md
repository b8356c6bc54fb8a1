# Tests of the benches, the weight procedure and the recombination adder

Run everything from the project root:

    tclsh tests/all.tcl

It runs every `tests/*.test` in its own `tclsh`, prints each file's results, then any listed
misses, and ends with a line `N passed, N failed`. The exit status is 1 if a test fails or a file
ends without its tcltest summary. Tools: tclsh 8.6 with tcllib (tcltest), Icarus Verilog 13
(`iverilog -g2012`, `vvp`), Yosys with `read_slang` built in. A missing tool makes its tests fail.
Intermediate files go to `build/`.

| file | what it tests |
|---|---|
| `convfig.test` | `benches/convfig.tcl`, the whole-converter figures: ideal codes (a factor of 2 in Vref or a swapped sign moves them), code errors and the worst of them in both orders, the line fit with gain and offset error (twice the slope, a swapped slope, a shifted line), records and decisions, the weight and code outputs of the tools, x of a decision list; every missing or garbled input fails |
| `adcrun.test` | `benches/adcrun.tcl` and `benches/ripple.tcl`: the schedule of power-up and resumed decks and the hand-off instant, held-input and time-grid sources, the deck text (state as `.ic`, largest step, stored window), the cost read from `rusage all` and `inventory`, the state read from an ASCII raw file, leaked boost capacitors, the check that a resumed deck started from the state, the ripple square wave, its edges and their leads before the ends of phases 10 and 11 (delays crowded into 33 ns must fail) |
| `weight.test` | `tester/weight.tcl`: known answers (x of a binary fraction, pair order, the word's halves, W = 0x80008000 at G = 2, the command line's output and exit status); records from the behavioural stage with G swept from 1.990 to 2.003 in 0.0005 steps, pairs equal and 0.16 % apart in both orders, recovered within 2e-4 and rising with the true G; comparator offsets; one weight against two; every failing input with its own error code and message |
| `recombine.test` | `rtl/recombine.sv`: compiles and runs `tests/recombine_check.sv` (must end `N passed, 0 failed`), runs `benches/recombine_tb.sv` on known records and on one device's records with the weight word from `tester/weight.tcl`, checks that malformed input stops it with a non-zero exit, and synthesises the adder in Yosys (no latch) |

Single files: `tclsh tests/convfig.test`, `tclsh tests/adcrun.test`, `tclsh tests/weight.test`,
`tclsh tests/recombine.test`. The decision bench's comparison has Python tests
(`python3 tests/run_py_tests.py`); `tests/run_unit.sh` runs both. The benches alone:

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
checks that every committed file is exactly what the generator makes now. After changing the
stage model or a case, run the generator again.

| file | made from |
|---|---|
| `tm_nominal`, `tm_split_a_high`, `tm_split_b_high`, `tm_offsets` | test mode, four held inputs (+Vref/4 + 13 mV, -Vref/4 - 11 mV, +Vref/4 - 7 mV, -Vref/4 + 17 mV), both pair orders |
| `device_split` | one device's test mode and eight normal conversions |
| `cv_known` | normal conversions whose codes are worked out by hand |
| `bad_*` | a good file with one fault: swapped labels, pair letters or force fields; a garbled token; a truncated line; a wrong length; a (1,0) comparator pair; a saturated record; a missing pair order or partner; held inputs from two devices; an implausible gain; records with no solution |
| `miss_*` | the listed miss below |

## Listed misses

A test case that fails today stays in the file. It carries the tcltest constraint `knownMiss`, so
it is skipped, `all.tcl` prints it as a listed miss, and it does not fail the run. To run the
listed misses, and see them fail, use `tclsh tests/weight.test -constraints knownMiss`.

- `weight-9.1`: every record has its pair letter swapped (A for B). Such a file reads the same as
  a device whose two pairs are the other way round, so no check on the records can detect it. The
  procedure returns the two weights swapped instead of an error. A file in which only some of the
  held inputs are swapped does fail (`weight-4.2`).
