# Review table: the design review's findings and the runs that show each fixed

One row a finding (R1 to R14 of the design review held on the plan). "Last result" names the run
that gave it; where the showing run does not exist yet, the row says which later work will add it.
Figures are schematic (transistor-level cells with estimated wire loads) unless marked otherwise.

| finding | what was done | test or run that shows it | last result |
|---|---|---|---|
| R1 mid-rail CMOS switches off at ss | Bootstrapped sg13_lv switches (cells/bootswitch.sp) on every mid-rail node: input sampling, Cs and Cf to the output, comparator input mux. DAC switches pmos to REFP, nmos to REFN; D = 0 puts one half of Cs on each reference. Top plates at VCMI = REFN (0.35 V) with nmos; pmos input pair. | `switch` bench (worst R_on of each switch over the range it sees, off-leakage), rows switch_ron_fb/top/sum/in; `loop` bench prints the feedback network's phase at crossover | R1-RESULT |
| R2 test-mode weight blind to the gain error | The sequencer's test mode keeps recycling for 20 decisions after the forced D1; held input a little off the threshold (+Vref/4 + 13 mV); least squares over all record pairs | tests/weight.test: records of a behavioural stage, G from 1.990 to 2.003 in 0.0005 steps, recovered within 2e-4 and in order; `convert` prints W from each record pair | R2-RESULT |
| R3 one weight for two pairs | W carries g_A and g_B; the test command names the pair that takes D1; recombine applies each pair's weight | tests/weight.test (pairs 0.16 % apart, one weight against two); `make mc` residual: not run yet (the mismatch run of the whole converter with the test mode comes with the corners work) | R3-RESULT |
| R4 AC loop bench without an operating point | `loop` sets the capacitor-only nodes from a transient of the clocked core through DC-only paths, both amplify states, prints the point it linearised and stops beyond 10 mV or out of saturation | `loop` bench at tt, ss, ff | R4-RESULT |
| R5 conversions before bias and CMFB settle | CMFB refresh runs from the free-running clock in every state; `ready` after READY_CYCLES = 60 (6 us: twice the bias start-up at ss, 0.9 us, plus about 20 CMFB refreshes, 2 us); every convert deck ramps the supply, waits for ready and converts once as a dummy | `convert` decks (dummy conversion first); the `make testmode` R5 runs (test mode after ready and after twenty conversions, one input first and later at ss and ff, ff after a 50 us idle gap) are not built yet | R5-RESULT |
| R6 ripple row could not fail | `ripple` runs on three fixed-seed mismatch samples, input in the middle of code 512, six ripple delays across the 33.3 ns alignment period, prints the unfloored shift of x | `ripple` bench at tt and ss; the planted-asymmetry run is not built yet | R6-RESULT |
| R7 no gain budget, ladder loads the pins | refladder 124 kohm (rhigh), taps decoupled with cap_cmim; gain budget in the architecture | `convert` prints gain_error_pct, offset_error_lsb and REFP - REFN at the pins (vref_pins_mv) | R7-RESULT |
| R8 model saw one small-signal gain | not built yet: the static residue-transfer and slew block benches come with the model | the model's rows (pending) | pending: the model is not built |
| R9 open-loop reset | The pair that does not track holds its last residue around the op-amp at unity gain (top plates on the summing node, Cs and Cf bottoms on the outputs) through the tracking phases, so the op-amp is never open-loop; it replaces the plan's "discharged" pair (see doc/design-notes.md) | `convert`: the first amplification after tracking settles as the later ones (codes of the eight inputs); the mismatch-seed run named by the review is not built yet | R9-RESULT |
| R10 undecided comparator shows its old bit | StrongARM without an SR latch (q = qb = 0 in reset); decision captures each bit once in a gate latch open from the strobe to the DAC close, from valid only; the latched value drives the DAC and is what the sequencer records; the comparator mux holds VIN through the D1 strobe (msel changes in the middle of phase 11) | `decision` bench: both comparators at zero and +-20 uV overdrive, recorded decision against the DAC select used, row decision_capture | R10-RESULT |
| R11 weight-procedure traps | tester/weight.tcl divides each equation by (1 - g) (no g = 1 root), searches G in [1.9, 2.1], fails with its own message on each bad input | tests/weight.test cases for each failing input | R11-RESULT |
| R12 no CI time budget | convert split into parallel decks; offset by successive approximation; the planted fault aims at the short loop bench; benches print their wall times | `.ci/run` output | R12-RESULT |
| R13 budget arithmetic | budgets corrected in the architecture | `loop` prints unity-gain frequency, gain and integrated noise | R13-RESULT |
| R14 recombination timing | recombine is MSB first, one multiply per decision, registered between multiply and accumulate | tests/recombine_check.sv (random decisions and weights against the formula); the flow's slack rows are pending (the flow is not built) | R14-RESULT |
