# Design notes: failures met, their causes and fixes

Each entry: what failed, in which run, why, and what changed. Attempts at a row that stays unmet
are recorded here too (what was tried, the figure it gave, the run).

## Simulation set-up

- **Whole-converter decks slow with the sequencer in d_cosim.** With XSPICE devices present ngspice
  lowers trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"); a decision-bench deck
  took 13,084 Newton iterations for 1.2 us (68 s). Fix: `xtrtol=7` gives the transistor part its
  usual trtol and halved the iterations (6,772); the bridges' accuracy does not depend on it.
- **"Timestep too small" in the whole-converter decks.** Every convert and decision deck stopped
  a few ns after a clock edge (convert deck: 0.90, 1.05, 1.25, 1.45, 1.65, 1.95, 2.05 us in
  different runs; "trouble with node vdd", or "refp" once the supply was made ideal), under the
  trapezoidal rule and gear, with trtol 1 or 7, reltol 1e-3. Tried, each on a hand-run copy of the
  convert deck (2026-12-20), all still stopping: itl4 = 60; rshunt = 1e12; cshunt; a 10 pF supply
  decoupling capacitor; looser vntol/abstol/chgtol; gmin = 1e-10; backward Euler (maxord = 1);
  ideal resistors in place of rppd; the boost circuits' n-wells on vdd; 50 ps bridge delays;
  removing the sequencer (fixed levels) also stopped, so d_cosim is not the cause. Leaving out
  mdac_core let the deck run; leaving out the comparators or the decision block did not. With the
  largest step cut to 0.25 ns everywhere the deck ran (103 s per simulated us, too slow for CI).
  Cause, as far as these runs show: a Newton step taken too long into the instant where the gap
  ends and the boosted switches of mdac_core close together. Fix: a time-grid source on its own
  node with breakpoints every 0.25 ns for 5 ns after each clock edge (a PWL repeated every 100 ns);
  the steps stay short only there. The convert deck then ran through (3.2 us in 283 s, gear,
  xtrtol = 7), as did the decision bench.
- **Command benches see only their `cell`.** The convert bench with `cell = "mdac_core"` got a
  netlist with mdac_core and its children only ("unknown subckt ... refladder"). Fix: the
  whole-converter benches list every leaf block in `cell`.
- **d_cosim arguments with '='.** `sim_args=["x.vvp", "+prog=FILE"]` stops ngspice ("Undefined
  parameter"): it reads the '=' as a parameter assignment. Fix: the tester takes `+prog:FILE`.

## MDAC core (cells/opamp.sp, cells/bootswitch.sp, cells/mdac_core.sp)

- **Boost gate did not recharge at ss.** In the 2.5 ns off gap the top boost device's gate
  followed the control, so the boost capacitor drained into the gate pull-down and the next on edge
  reached only 0.7 V. Fix: the top device's gate comes from an inverter of `on`, with 1 um
  pull-down and charge devices; off takes 0.2 ns, on 0.5 ns.
- **Bench started with boosted switches on.** With the boost capacitors empty at t = 0, pair A never
  sampled and r1 read -0.745 V at ss. Fix: every boosted switch starts off for 13 to 20 ns in the
  block benches; in the converter the power-up wait covers it.
- **CMFB replica mismatch.** The output common mode sat 17 to 27 mV off: the CMFB mirror device and
  its replica diode ran at different Vds in weak inversion. Fix: both cascoded (mcc/mcr) and the
  width ratio set for balance; within +-3 mV at mid-scale at tt, ss and ff.
- **Slew-limited first stage.** A 10 uA cascode branch slewed the Miller capacitor at 17 V/us a side
  and the 1 V step took 40 ns at ss. Fix: 30 uA branches and 50 uA fold sinks.
- **CMFB kick inside the settling window.** Refresh capacitors connected to the outputs at 51 ns
  pulled charge in proportion to each output's distance from VCMO: a 10 mV differential kick, 0.6 mV
  error at 75 ns at tt. Fix: they connect at the phase start (ck1 = clock high), inside the slewing;
  0.0007 mV at tt.
- **Switches near VCMI weak at ss, -40 C.** 2 um nmos gave 4.7 kohm (top plate) and 44.7 kohm
  (summing node). Fix: 8 um top plate, 6 um summing node, 8 um DAC nmos, 6 um DAC pmos: 0.92 to
  1.1 kohm at ss (the summing-node switch stays 1.094 kohm, just over its 1 kohm budget: pending).
- **Stage-1 headroom.** Fold sinks and loads sat at Vdsat at ss (-2 mV margin). Fix: cascode bias
  stacks resized, wider loads, tail and reference diode; 5.8 mV margin at ss. At ff the pmos
  cascodes leave saturation by 72 to 101 mV at full swing (Vsg of the second stage is only 0.40 V
  hot) and the loop bench's operating-point check stops: open. Tried: second-stage L = 0.4 um, which
  left -35 mV at ff and dropped the tt CMFB margin to 45.8 deg, so it was reverted. A fix needs a
  topology change (an nmos second stage, or a cascode bias that tracks the second stage's Vsg).
- **Loop bench operating point.** 1 MH DC-only inductors stalled the transient; the operating point
  with floating capacitor nodes gave NaN. Fix: a series 1e15 ohm during the transient switched to
  1 ohm for op and ac, and rshunt = 1e12.

## Comparator, reference ladder, bias

- **Kickback moved the trip points.** The first cut's trip search ended at its +-128 mV limits: the
  tail's turn-on kicked the unbuffered 25 fF gate nodes down 100 to 150 mV while the decoupled taps
  held. Fix: 150 fF hold capacitors (trip then +13/-8 mV off) and a dummy nmos on each gate with
  source and drain on the clock, which returns its channel charge (within +-1.1 mV at every corner).
- **Unequal output loading.** `valid = nand2(xl, xr)` loaded the latch nodes unequally: 2 to 5 mV
  systematic offset. Fix: each latch node drives one inverter; `valid = or2(q, qb)`.
- **Taps moved on a strobe.** 5.4 pF per tap moved thh/thl by 1.3 mV; dummies on the threshold
  gates made it 1.8 mV. Fix: 14.7 pF on thh and thl: 0.41 mV (0.60 mV at ff).
- **Start-up leg current.** A detector pmos from vdd gated by vbn drew 172 nA after start (limit
  100 nA). Fix: detector sourced from vbp (Vsg about 0.2 V), well on vdd; pA at tt, 9 nA at ff.
- **Random "timestep too small" in the offset bench.** 1 and then 3 of 30 mismatch samples stopped
  at a reset edge. Fix: 0.1 ns largest step and 0.6 pF supply decoupling in the bench; 30 of 30 ran.
- **No operating point at ss.** Gates of bootstrapped switches that are on at t = 0 float at DC.
  Fix: `.option rshunt=1e12` in the bench (a held gate droops about 2 uV/us).

## Tester weight procedure and recombination adder

- **ABC stalled on the adder.** `w - floor(g w / 2^16)` in one combinational cone kept yosys-abc
  busy over 10 minutes. Fix: a register between the multiply and the accumulate; synthesis 3 s.
- **Icarus 13 quirks in the benches.** "\r" in a string literal compared as "r"; `string'(line[i])`
  crashed vvp; `$isunknown({a,b})` returned 1 for known bits. Fixes: compare bytes with 8'd13, go
  through a byte variable, one `$isunknown` per output.
- **Tcl expr turned "+1" into 1** in generated records. Fix: a lookup; the parser accepts only -1,
  0, +1 and -.

## Converter integration (cells/clockgen.sp, cells/decision.sp, cells/cyclic_adc.sp, rtl/)

- **Departure: the tracking-phase "reset" of the idle pair.** The plan discharges pair B and flips
  it around the op-amp during tracking (R9). Here the pair that does not track holds its last
  residue around the op-amp at unity gain (top plates on the summing node, Cs and Cf bottoms on
  the outputs): the op-amp is never open-loop, its output stays within the residue swing, and the
  first amplification starts like a mid-conversion one. Both pairs are symmetric so that either
  can take the forced first decision of the test mode. Chosen because a discharged pair, sampled
  from the outputs, left the summing node at -0.17 V in the MDAC block benches.
- **Departure: the capture phase.** Phase 20 (and 31 of a test conversion) already puts the pairs
  in the tracking configuration of the next conversion; the input is thus tracked for 11 phases.
- **clockgen latches.** The sequencer's levels change on the falling clock edge for the phase to
  come; two kit gate latches (sg13g2_dlhq_1), transparent while the clock is high, pass them at the
  rising edge, so the switch edges depend on the clock and gates only, never on the logic's delay.
- **Comparator input select.** The sequencer moves the comparators' inputs from VIN to the op-amp
  in the middle of phase 11, so VIN is held through the D1 strobe at the end of phase 10 (R10).
- **Power-up wait.** READY_CYCLES = 60 (6 us): twice the bias start-up at ss on the slow ramp
  (0.9 us, startup bench) plus about 20 CMFB refreshes from an arbitrary start (2 us, MDAC block
  benches).
- **Decision bench.** At 0 and +-20 uV from the nominal threshold every strobe of the high
  comparator decided +1 (its trip point in this bench sits a few mV below the threshold, unlike
  the offset bench's +0.28 mV), so the bench exercised nothing near the trip. Fix: the overdrive
  ramps from -10 to +10 mV over the three conversions (run of `signoff sim ... decision --corner
  tt`, 2026-12-20: 27 decisions checked, 9 zeros, 0 mismatches). No strobe of that run was left
  undecided: a strobe exactly at the trip point is not aimed at.
- **Tester log flushed late.** tester.log showed only "ready" while the convert decks ran: the
  start lines sat in Icarus's buffer. Fix: flush after each line.

## CI time

- **Whole-converter decks too slow for CI at ss.** The first full CI run on a clean clone
  (2026-12-20) ran the convert bench at tt, ss and ff (three decks each) with the other benches
  alongside: tt and ff finished in about 40 to 56 minutes a deck, but the ss test-mode deck (21.6 us
  simulated) hit its 60-minute time-out and the ss normal-conversion decks took 70 minutes; the
  ripple decks (23.2 us) would take longer still at ss. The spec check took 66 minutes with the
  ripple bench failing at once (a PWL ordering error, since mended). Cause: about 610 MOSFETs at
  90 s per simulated us at tt (more at ss, -40 C), and 9.2 us of every deck in the supply ramp, the
  6 us power-up wait and the dummy conversion. Fix for now: CI runs the whole-converter benches at
  tt and ff (ripple at tt), and they fail at ss at once with that reason (rows function, linearity
  and supply_ripple stay in signoff/pending); `make corners` and `make mc` run every corner
  (ADC_LONG_RUNS=1). The test-mode deck is split in two (pair A, pair B: 15.4 us each) to shorten
  the longest tt deck. Next: fewer devices in the whole-converter decks (the comparators'
  bootstrapped input mux is 40 MOSFETs each; clockgen 182), which the architecture's 400-device
  budget asks for.
- **First conversion after ready at ss.** In that run the ss dummy conversion (the first after
  ready, input in1, code 45) read code 256; the next conversion of the same input read 45. The
  power-up wait or the first tracking phase is not enough at ss: design-review R5 stays open.
