Design review
=============

The plan was read against the specification and the locked limits before any circuit was
designed, and again after the first circuit had run in CI. Each finding below was worked through
as a concrete case at its worst corner (headroom, range, stability and start-up with real loads,
the logic's sequences, the CPU time of the longest runs), and the plan was changed for every one.
R15 to R22 come from the second reading. R17 and the idle part of R15 were found by a separate
reading of the revised plan.

Results are schematic unless a row says otherwise. "CI run" is ``signoff run
signoff/cyclic_adc.toml`` as run by ``.ci/run`` on a clean clone on 2026-12-20. "Crossings" are
the block benches at the supply, temperature and passive crossings of doc/crossings.md, run on
2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 18 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Last result
   * - R1
     - At ss, 1.08 V, -40 C an nmos with its source at 0.55 V needs 1.09 V on its gate and a pmos
       needs -0.02 V, so a transmission gate at the 0.6 V common mode is tens of kohm or open.
     - high
     - Bootstrapped sg13_lv nmos on every mid-rail node. DAC switches are pmos to REFP and nmos to
       REFN, top plates sit at VCMI = REFN with nmos switches and a pmos input pair.
     - ``switch`` bench, rows switch_ron_fb, switch_ron_top, switch_ron_sum and switch_ron_in;
       ``loop`` prints beta_ph_deg
     - Crossings on the 8 um summing-node switch, at ss: input 1786 ohm (budget 2000), Cf to
       output 571, top plate 932, summing node 908 (budget 1000). Worst input switch 1977 ohm at
       ss with bcs passives. On the first extracted core the input switch read 3406 ohm at tt and
       54.9 kohm at ss and the Cf switch 2764 ohm at ss, because the drawn boosted-gate nets
       loaded the boost capacitors. With the boosts under their switches, wider switches and
       larger boost capacitors (CI run of 2026-12-21 on 30c6c48): input 586 / 940 / 535 ohm, Cf
       197 / 321 / 126 ohm, top plate 615 and summing node 600 ohm at ss. Met.
   * - R2
     - Held at +Vref/4 with G = 1.9978, the residue error reaches only 0.14 V by D10, so both
       records read the same pattern and the solution is g = 0.5 whatever G is.
     - high
     - The test mode recycles for 20 decisions after the forced one. Held inputs sit a little off
       the thresholds, and the weights are a least-squares fit.
     - tests/weight.test (G swept 1.990 to 2.003 in 0.0005 steps); ``make typ`` prints W from
       each record pair
     - tests/weight.test: 38 passed, 0 failed, 1 listed miss (``tclsh tests/weight.test``,
       2026-12-21). CI run at tt: G_A = 1.997401, G_B = 1.997076.
   * - R3
     - With G_A = 2 + a and G_B = 2 + b one shared weight lands near 2 + 2a - b. At 3 sigma pair
       mismatch, pair B's cycles are 0.33 % off and SNDR falls below 57 dB.
     - high
     - The weight word carries g_A and g_B, the test command names the pair that takes the forced
       decision, and recombine uses each pair's weight.
     - tests/weight.test (pairs 0.16 % apart, one weight against two); ``make mc`` residual
     - tests/weight.test passed (2026-12-21). ``make mc`` on two mismatch samples at tt
       (``CONVERT_PROGRAM=both signoff sim benches/convert_mc.toml convert_mc --corner tt``,
       2026-12-21, extracted first-layout core, circuits as in 2067193): G_A 1.996337 and
       1.998833, G_B 1.992478 and 1.992884, straight-line error 1.044 and 0.856 LSB with each
       sample's own weights. Their code errors, 15 and 7 LSB, are offset (13.9 and -5.6 LSB).
   * - R4
     - With the switches held in amplify, the summing nodes and the CMFB sense node touch only
       capacitors, so the AC operating point sits wherever gmin puts it.
     - high
     - ``loop`` sets those nodes from a transient of the clocked core through DC-only paths,
       prints the point it linearised and stops beyond 10 mV or out of saturation.
     - ``loop`` at tt, ss and ff and at the crossings (drift_mv, dsum_mv, doc_mv); the headroom
       deck of benches/schematic.toml for the saturation margin
     - Crossings: the loop bench linearised at all seven crossings, with the summing nodes within
       2.5 mV of VCMI, the output common mode within 6.1 mV of VCMO and a transient drift under
       0.05 mV. The saturation margin now comes from the headroom deck of
       benches/schematic.toml.
   * - R5
     - Bias and CMFB need up to 10 us and 25 refreshes to settle. A test-mode pair taken earlier
       measures two different states, and W and every code inherit the error.
     - high
     - CMFB refresh runs from the free-running clock in every state, ``ready`` rises 60 cycles
       after reset, and each convert deck converts once before the conversions it records.
     - ``make testmode`` (the test mode at once after ``ready`` and after twenty conversions);
       row first_error_lsb
     - ``make testmode`` at tt (2026-12-21): G_A -349 ppm and G_B -503 ppm between the two,
       against the 200 ppm weight budget. Open (signoff/pending, r5_weights).
   * - R6
     - A mismatch-free netlist sees the ripple only as common mode, VIN = 0 sits on a code edge,
       and one run tests one ripple alignment, so the ripple row could not fail.
     - high
     - The row runs on three fixed-seed mismatch samples with the input in the middle of a code,
       over several ripple delays, and prints the unfloored shift of x.
     - ``make mc`` (``ripple`` at tt and ss, 3 samples); the planted-asymmetry run is not built
       yet
     - ``signoff sim signoff/cyclic_adc.toml ripple --corner tt,ss --samples 3`` (2026-12-20):
       0 LSB on every sample at tt, with six delays inside 33 ns. ss was not run to the end. Open.
   * - R7
     - A 10 kohm ladder draws 50 uA through 2 x 50 ohm, so Vref at the pins falls 1 % and full
       scale moves 5 LSB, which the weights cannot see.
     - medium
     - Gain budget of 0.4 % in all. The ladder is 124 kohm of rhigh with decoupled taps.
     - ``make typ`` prints gain_error_pct, offset_error_lsb and vref_pins_mv
     - CI run: gain error -0.0000 % (tt) and -0.169 % (ff), REFP - REFN 499.57 mV at the pins
       (tt).
   * - R8
     - At ss the output stage's gain falls from about 70 dB mid-swing to 60 dB at the swing's
       edge. A model with one gain misses about 0.25 LSB of bow and reads SNDR high.
     - medium
     - A static residue-transfer bench (17 or more held inputs, D forced) and a slew bench feed
       the model.
     - ``make model``, rows model_sndr and model_agreement
     - Not run yet: the model is not built.
   * - R9
     - Outputs shorted with inputs at VCMI leave the first stage open-loop, so any offset
       saturates it and the MSB amplification starts from an overload.
     - medium
     - The pair that does not track holds its last residue around the op-amp at unity gain, so
       the op-amp is never open-loop (doc/design-notes.md gives why this replaced a discharged
       pair).
     - ``make typ`` (codes of the eight held inputs); the mismatch-seed comparison is not built
       yet
     - CI run: all eight held inputs exact at tt. The mismatch-seed run is not built yet.
   * - R10
     - A StrongARM with an SR latch keeps its old bit when it does not resolve, so the DAC may
       use one value and the record another.
     - high
     - No SR latch. Each decision is captured once from a valid output, and the captured value
       drives the DAC and the record. The mux holds VIN through the D1 strobe.
     - ``decision`` bench, row decision_capture
     - Crossings: 0 mismatches of 18 decisions at all seven crossings. The high comparator's trip
       in this bench lies between -10 and +14 mV of overdrive depending on the crossing, +10 to
       +14 mV at ss, against 3.7 mV at most in the offset bench (see R15).
   * - R11
     - x_a - x_b carries a factor (1 - g), so g = 1 is always a root. A bracket stopping at G = 2
       misses G > 2, and a record whose D1 was not forced as stated still gives an answer.
     - medium
     - The procedure divides out (1 - g), searches G in 1.9 to 2.1 and fails with its own message
       on every bad input.
     - tests/weight.test, one case for each bad input
     - Passed (2026-12-21). Listed miss weight-9.1: a file with every pair letter swapped reads
       as a device with its pairs the other way round and cannot be detected.
   * - R12
     - Whole-converter transients at every corner plus ripple, mismatch, flow and faults were
       estimated at 40 to 60 minutes on 8 cores.
     - medium
     - A budget per bench, convert split into parallel decks, offset by successive
       approximation, faults aimed at short benches.
     - ``.ci/run`` prints each bench's wall time
     - Not met: ``.ci/run`` took 59 minutes on 8 cores (SIGNOFF OPEN) with the whole-converter
       benches at tt and ff only. See R16.
   * - R13
     - Noise left out the later cycles, 65 MHz times beta 0.45 falls short of 30 MHz, the real
       load needs about 500 uA, and the last decision tolerates only Vref/8 of comparator error.
     - medium
     - Budgets corrected: 130 uV op-amp noise, 70 MHz unity gain, 550 uA, and a mean offset plus
       3 sigma of at most 50 mV.
     - ``loop`` prints ugf_mhz, fc_mhz, loop_gain_db and noise_in_uv
     - Crossings at ss: op-amp unity gain 68.5 MHz (budget 70), crossover 32.2 MHz (30), loop
       gain 58.0 dB at full swing (60), noise 176 uV (130). These are budget misses and no row
       fails.
   * - R14
     - An LSB-first recursion chains ten 16-bit multiplies after D10 and threatens slack.
     - low
     - MSB first, one multiply per decision, a register between multiply and accumulate.
     - tests/recombine_check.sv; the flow's slack rows
     - 4412 passed, 0 failed (``make unit``, 2026-12-20). The flow is not built, so its slack
       rows are open.
   * - R15
     - At ss the first conversion after ``ready`` read code 256 for code 45. The comparators'
       VIN-side mux switches are held on from reset to phase 11, so their boost capacitors never
       charged and the comparators saw no input in phase 10.
     - high
     - No bootstrapped switch stays on across a rising clock edge, in any state. The mux selects
       (selv, selo) are gated by clockgen's early edge, so both sides open in the gap after every
       rising edge, before the strobe.
     - ``make corners``, row first_error_lsb; ``decision`` at ss
     - first_error_lsb: see the CI run in README.md. Gated by the late phase gate the mux opened
       0.35 to 0.4 ns after the strobe, and the high comparator tripped at +14 to +18 mV at ss in
       the decision bench. On the early edge, with the kick dummies resized for an open mux, the
       offset bench trips within 0.9 mV of the thresholds at tt, ss and ff and the decision bench
       at +10 to +14 mV at ss (the undecided strobes read 0).
   * - R15 (idle)
     - A long idle drains a boost capacitor by leakage (about 1 V/ms for 75 fF and 100 pA at ff,
       105 C), so a switch left on through idle opens the next conversion with a weak gate.
     - medium
     - As R15. Every boost capacitor is refreshed each clock period in idle too.
     - ``make corners``, row idle_error_lsb (a conversion after every boost capacitor is set to
       its leaked state); tests/adcrun.test state-1.3
     - tests/adcrun.test: 30 passed (2026-12-21); idle_error_lsb in the CI run (README.md).
   * - R16
     - About 610 MOSFETs at 70 to 100 CPU-s per simulated us, with 9.2 us of ramp, wait and
       dummy conversion in every deck: CI took 59.5 minutes and 367 CPU-minutes without ss, and
       a 2-core machine would not land it in 120 minutes.
     - high
     - The budget of 200 CPU-minutes in all, 30 CPU-s per simulated us at tt, one power-up per
       corner with the other decks started from its state, and fewer devices.
     - ``.ci/run`` prints its CPU minutes, every whole-converter deck its rate
     - Not met: 322 CPU-minutes and 49.4 minutes on 8 cores with ss in (CI run of 2026-12-21 on
       30c6c48; 95 minutes before). KLU, 261 extracted core MOSFETs and a shared pool of deck
       slots paid most; doc/design-notes.md (CI time) lists each lever.
   * - R17
     - Six delays across the 33.3 ns window put no ripple edge in the 67 ns before the D1 strobe
       and the end of the first amplification, so a circuit that moves 2 LSB there can pass.
     - medium
     - Rippled conversions whose delays cover the whole 333 ns ripple period, with a rising and a
       falling edge 2 to 20 ns before the ends of phases 10 and 11.
     - tests/adcrun.test ripple-1.4 and ripple-1.5 (delays crowded into 33 ns must fail); ``make
       mc``
     - tests/adcrun.test passed (2026-12-21). On transistors (CI run of 2026-12-21 on 30c6c48,
       extracted core) the rippled conversions move 0, 1, 0 LSB at tt and 0, 0, 0 LSB at ss. The
       2 to 4 LSB of the first layout's runs were read against the first conversion after ready;
       the clean conversion now runs in a resumed deck like the rippled ones.
   * - R18
     - At ff, 105 C the second stage's Vsg is 0.40 V, which leaves the stage-1 pmos load and
       cascode 72 to 101 mV out of saturation at full swing, so no margin exists at ff.
     - high
     - An op-amp whose every saturated device keeps 50 mV at every corner and crossing.
     - ``signoff sim benches/schematic.toml headroom`` (vdsat_margin_mv) and ``loop`` gain_db at
       every corner and crossing
     - Crossings: both margins hold at all seven, MDAC 73.4 to 78.9 deg and CMFB 59.2 to
       67.6 deg, fast and hot included. At ff, 1.08 V, 105 C the op-amp gain at full swing falls to
       48.9 dB against 66 to 72 dB elsewhere (48.0 dB on the second layout, CI run of
       2026-12-21 on 30c6c48), which points to a device out of saturation there.
       The headroom deck finds a device 94 mV out of saturation there (budget 50 mV inside), and
       59.0 mV at ss. Open at that crossing.
   * - R19
     - The loop bench loads the op-amp with 350 fF of cap_cmim in place of the comparators, so the
       margin misses the mux resistance and the load's change with the strobe.
     - medium
     - Both comparators as built on the op-amp outputs.
     - ``loop``
     - The loop bench carries both comparators as built, held in reset with their op-amp side
       selected. The load's change with the strobe is not in the AC run. Margins at the crossings
       as in R18.
   * - R20
     - One record pair carries about 250 uV rms of noise at ss, which puts G at 0.1 % (1 sigma)
       against 0.02 %. A fixed 5e-4 agreement tolerance fails good parts, and at 2 sigma SNDR at
       ss falls to about 57.0 dB.
     - high
     - About 250 test pairs per order, a fit over all records that prints each G's standard
       error, and a tolerance set from the measured scatter. The model's SNDR run takes W from its
       own noisy test mode.
     - A tcltest on seeded noisy records; the model at ss
     - tests/weight.test (2026-12-21): 2,000 noisy records (250 uV rms a residue, 250 test pairs
       per order and threshold) give G within 0.02 % with no DISAGREE and a standard error of
       5.4e-5 of G; over 80 seeds the printed standard error (1.23e-4) matches the scatter
       (1.27e-4); a block of repetitions 10 sigma off must DISAGREE. The agreement tolerance now
       comes from the scatter. The model bench at ss takes W from its own noisy test mode with
       the production count (``make model``).
   * - R21
     - The loop bench's integrated noise is 199 uV at ss and 236 uV at tt for the op-amp alone
       against 130 uV, which leaves the SNDR budget at 57.8 dB before extraction.
     - medium
     - A larger Miller capacitor with more stage-1 current, within the 720 uA budget.
     - ``loop`` noise_in_uv at ss; ``make model``
     - Crossings: 176 uV at ss, 195 uV at tt with wcs passives and 247 uV at ff, 1.08 V, 105 C,
       against 130 uV. On the shielded core at ss (``make plots``, 2026-12-21) the loop bench reads
       164 uV, and the model's estimate per sample with kT/C is 182 uV; the model's SNDR at ss is
       58.24 dB with it. The 130 uV budget is still missed; no row depends on it.
   * - R22
     - D = 0 puts one Cs half on each reference, so unequal halves offset the D = 0 residue by
       about 2.7e-4 Vref (1 sigma). A test near one threshold biases G by 0.04 % at 3 sigma.
     - medium
     - The production sequence tests each pair near both thresholds and the procedure averages
       the two.
     - A tcltest with the offset planted; a mismatch sample with the test mode on both sides
     - tests/weight.test (2026-12-21): a planted D = 0 offset biases G by 3.4e-4 from one side
       alone and cancels within 3e-7 from both. ``make mc`` (run under R3) fits D = 0 levels of
       -1.8 and -2.4 mV on the two samples, 0.5 to 1 mV beyond the nominal 1.2 to 1.5 mV that the
       model's decks then found on the first layout. The drawn core carried that nominal level
       from its array wiring; the shields drawn since take it to under 0.1 mV.
