# Review table: the design review's findings and the runs that show each fixed

One row a finding (R1 to R14 of the design review held on the plan). "Last result" names the run
that gave it; where the showing run does not exist yet, the row says which later work will add it.
Figures are schematic (transistor-level cells with estimated wire loads) unless marked otherwise.

| finding | what was done | test or run that shows it | last result |
|---|---|---|---|
| R1 mid-rail CMOS switches off at ss | Bootstrapped sg13_lv switches (cells/bootswitch.sp) on every mid-rail node: input sampling, Cs and Cf to the output, comparator input mux. DAC switches pmos to REFP, nmos to REFN; D = 0 puts one half of Cs on each reference. Top plates at VCMI = REFN (0.35 V) with nmos; pmos input pair. | `switch` bench (worst R_on of each switch over the range it sees, off-leakage), rows switch_ron_fb/top/sum/in; `loop` bench prints the feedback network's phase at crossover | Switch bench, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): worst R_on at ss: input 1798 ohm (budget 2000), Cs to output 915, Cf to output 575, top plate 951, summing node 1094 (budget 1000: open, in signoff/pending), DAC pmos 1007, DAC nmos 923; off-leakage 181 pA worst (ff). Feedback network's phase at crossover -0.11 deg (tt), -0.21 deg (ss). |
| R2 test-mode weight blind to the gain error | The sequencer's test mode keeps recycling for 20 decisions after the forced D1; held input a little off the threshold (+Vref/4 + 13 mV); least squares over all record pairs | tests/weight.test: records of a behavioural stage, G from 1.990 to 2.003 in 0.0005 steps, recovered within 2e-4 and in order; `convert` prints W from each record pair | tests/weight.test: G swept 1.990 to 2.003, pairs equal and 0.16 % apart in both orders, recovered within 2e-4 (error about 1e-6) and rising with the true G: passed (`make unit`, 2026-12-20). Convert, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): W from the one record pair of each order, G_A = 1.997401, G_B = 1.997076 at tt. |
| R3 one weight for two pairs | W carries g_A and g_B; the test command names the pair that takes D1; recombine applies each pair's weight | tests/weight.test (pairs 0.16 % apart, one weight against two); `make mc` residual: not run yet (the mismatch run of the whole converter with the test mode comes with the corners work) | tests/weight.test one weight against two: passed (two weights within 2e-4 of each pair; a single shared weight more than 1e-3 off both). The mismatch residual run is not built yet. |
| R4 AC loop bench without an operating point | `loop` sets the capacitor-only nodes from a transient of the clocked core through DC-only paths, both amplify states, prints the point it linearised and stops beyond 10 mV or out of saturation | `loop` bench at tt, ss, ff | CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): tt summing node -2.5/+5.3 mV from VCMI (A/B), output CM -7.2/-2.7 mV from VCMO, smallest Vds - Vdsat 31.7 mV; ss 5.8 mV; ff stops on its check (stage-1 pmos cascodes 72 to 101 mV out of saturation): open, in signoff/pending. The transient-overshoot comparison named by the review is not built yet. |
| R5 conversions before bias and CMFB settle | CMFB refresh runs from the free-running clock in every state; `ready` after READY_CYCLES = 60 (6 us: twice the bias start-up at ss, 0.9 us, plus about 20 CMFB refreshes, 2 us); every convert deck ramps the supply, waits for ready and converts once as a dummy | `convert` decks (dummy conversion first); the `make testmode` R5 runs (test mode after ready and after twenty conversions, one input first and later at ss and ff, ff after a 50 us idle gap) are not built yet | Convert, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): each deck ramps the supply, waits for ready (6 us) and converts a dummy first; the dummy and the first recorded conversion of the same input gave equal codes (tt 48/48 and 587/587, ff 49/49 and 587/587). At ss, in the same run, the first conversion after ready read 256 where the next read 45: open (the power-up wait or the first tracking phase is short at ss; the whole-converter benches no longer run at ss in CI, see doc/design-notes.md). The `make testmode` R5 runs are not built yet (signoff/pending: r5_runs). |
| R6 ripple row could not fail | `ripple` runs on three fixed-seed mismatch samples, input in the middle of code 512, six ripple delays across the 33.3 ns alignment period, prints the unfloored shift of x | `ripple` bench at tt and ss; the planted-asymmetry run is not built yet | `signoff sim signoff/cyclic_adc.toml ripple --corner tt,ss --samples 3`, 2026-12-20: at tt every sample (clean codes 508, 513, 508) moved 0 LSB at all six delays, and the x recombined from the decisions moved 0.000 LSB (x comes from ten decisions, so its resolution is 0.5 LSB: the bench's x shift is not finer than the decisions). The ss samples were stopped by hand; ss is left out of CI for time (open). The planted-asymmetry run is not built yet. |
| R7 no gain budget, ladder loads the pins | refladder 124 kohm (rhigh), taps decoupled with cap_cmim; gain budget in the architecture | `convert` prints gain_error_pct, offset_error_lsb and REFP - REFN at the pins (vref_pins_mv) | Convert, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): gain error -0.0000 % (tt), -0.169 % (ff); offset 0.000 LSB (tt), 0.137 LSB (ff); REFP - REFN at the pins 499.57 mV (tt), 499.35 mV (ff) with 0.5 V at the bench. |
| R8 model saw one small-signal gain | not built yet: the static residue-transfer and slew block benches come with the model | the model's rows (pending) | pending: the model is not built |
| R9 open-loop reset | The pair that does not track holds its last residue around the op-amp at unity gain (top plates on the summing node, Cs and Cf bottoms on the outputs) through the tracking phases, so the op-amp is never open-loop; it replaces the plan's "discharged" pair (see doc/design-notes.md) | `convert`: the first amplification after tracking settles as the later ones (codes of the eight inputs); the mismatch-seed run named by the review is not built yet | Convert, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): all eight held inputs exact at tt (the first amplification of each conversion follows a tracking-phase hold). The mismatch-seed comparison of the first and a mid-conversion amplification is not built yet. |
| R10 undecided comparator shows its old bit | StrongARM without an SR latch (q = qb = 0 in reset); decision captures each bit once in a gate latch open from the strobe to the DAC close, from valid only; the latched value drives the DAC and is what the sequencer records; the comparator mux holds VIN through the D1 strobe (msel changes in the middle of phase 11) | `decision` bench: both comparators at zero and +-20 uV overdrive, recorded decision against the DAC select used, row decision_capture | Decision bench, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): 27 decisions checked at each of tt, ss, ff, 0 mismatches (zero decisions 9, 14, 8); no strobe was left undecided in these runs. |
| R11 weight-procedure traps | tester/weight.tcl divides each equation by (1 - g) (no g = 1 root), searches G in [1.9, 2.1], fails with its own message on each bad input | tests/weight.test cases for each failing input | tests/weight.test: each failing input fails with its own message (GARBLED, COMPARATOR, LENGTH, FORCE, SATURATED, DUPLICATE, ORDER, PAIR, DISAGREE, IMPLAUSIBLE, NOSOLUTION, MISSING): passed. Listed miss weight-9.1: records whose pair letters are all swapped read as a device with the pairs the other way round and return swapped weights; not detectable from the records. |
| R12 no CI time budget | convert split into parallel decks; offset by successive approximation; the planted fault aims at the short loop bench; benches print their wall times | `.ci/run` output | Not met: the first full CI run on a clean clone (2026-12-20) took 77 minutes for `signoff run` (convert 52 min at tt, 42 at ff, the ss test-mode deck stopped by its 60-minute time-out), against the 30-minute aim. CI now runs the whole-converter benches at tt and ff only (ripple at tt); each bench run prints its wall time (benches/wall_times.py after `signoff run`). The CI run on a clean clone after that change (2026-12-20): `.ci/run` 59 minutes in all (spec check 49 min, planted fault 10 min), verdict SIGNOFF OPEN, still about twice the aim. Next: fewer devices in the whole-converter decks. |
| R13 budget arithmetic | budgets corrected in the architecture | `loop` prints unity-gain frequency, gain and integrated noise | Loop bench, CI run of 2026-12-20 (`signoff run signoff/cyclic_adc.toml` in `.ci/run`, clean clone): op-amp unity gain 69.5 MHz (tt) and 50.9 MHz (ss) against the 70 MHz budget; loop crossover 31.4 / 23.8 MHz (budget 30); loop gain 55.9 dB at full swing (budget 60); output-referred .noise over 2, 236 / 199 uV (budget 130 uV for the op-amp alone; the figure includes switches and bias). Budget misses are written here; none is a locked row. |
| R14 recombination timing | recombine is MSB first, one multiply per decision, registered between multiply and accumulate | tests/recombine_check.sv (random decisions and weights against the formula); the flow's slack rows are pending (the flow is not built) | tests/recombine_check.sv: 4412 passed, 0 failed (known answers, reset, 4000 random conversions, 400 back to back), `make unit`, 2026-12-20. The flow's slack rows are pending (the flow is not built). |
