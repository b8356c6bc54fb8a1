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
- **The time grid's cause, looked for again (2026-12-21, tt, hand-run decks in build/lead/wc).**
  Without the grid the whole converter stops 3.4 ns after a rising edge, where the gap ends and g
  rises ("cause unrecorded" with the sequencer, "trouble with node vdd" with fixed levels). We cut
  the circuit down while the stop stayed: without the comparators the deck runs 1 us; without
  mdac_core or the decision block it still stops; the smallest deck that stops is clockgen with one
  comparator whose strobe is held low, hold capacitors and kick dummies removed, and its mux
  toggling. A plain capacitor in place of cap_cmim, a plain resistor in place of the gap's rppd,
  itl4 = 100, the trapezoidal rule, reltol = 1e-4, tighter abstol/vntol and trtol = 3 all stop too;
  trtol = 1 ran the fixed-level deck but stopped the full deck at 1.45 us (tmax 1 ns) and 1.85 us
  (tmax 3 ns). Every PSP instance brings three internal nodes (GP, SI, NOI: the kit's model has
  swigate = 1), 1,860 of the 2,365 unknowns, and 324 of the 620 MOSFETs were kit standard-cell
  transistors. We did not find the cause; the full grid stays. A sparse grid (every 0.5 ns, 2 to
  5 ns after the rising edge only) stopped the full deck at 2.65 us, so it was dropped.
- **Where a whole-converter deck spends its time (3 us deck, tt).** 10,341 time points, 34,159
  Newton iterations, 171 s; the device load is 85 % of it, about 4.3 ms an iteration. In a run
  with a sparse grid 806 of 1,511 points a microsecond lay in the 5 ns after rising edges. KLU in
  place of the default solver cut the factor time from 22.8 s to 5.3 s of a 3 us deck (about 8 %
  of the whole). It stays in the decision bench; in the whole-converter decks it stopped every
  resumed deck with "doAnalyses: out of memory", which an .ic on a node without capacitance (a
  ladder tap between two resistors, a source node) sets off, so they run without it. A largest
  step of 3 ns in place of 1 ns cut the iterations by 9 %, but the decision deck then stopped at
  114.9 ns at ss (in the supply ramp, outside the grid), so the largest step stays 1 ns.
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
  1.1 kohm at ss. The summing-node switch stayed at 1.094 kohm, over its 1 kohm budget; at 8 um
  (ng = 4) it is 908 ohm at ss and 912 ohm with bcs passives (switch bench, 2026-12-21).
- **Stage-1 headroom.** Fold sinks and loads sat at Vdsat at ss (-2 mV margin). Fix: cascode bias
  stacks resized, wider loads, tail and reference diode; 5.8 mV margin at ss. At ff the pmos
  cascodes leave saturation by 72 to 101 mV at full swing (Vsg of the second stage is only 0.40 V
  hot) and the loop bench's operating-point check stops: open. Tried: second-stage L = 0.4 um, which
  left -35 mV at ff and dropped the tt CMFB margin to 45.8 deg, so it was reverted. A fix needs a
  topology change (an nmos second stage, or a cascode bias that tracks the second stage's Vsg).
- **ff headroom, the topology chosen (2026-12-21).** Device sweeps at ff, 105 C: a pmos at 66 uA
  needs 0.16 to 0.2 V of Vdsat even at low density, and the constant-gm bias gives 1.65 to 2.7
  times the ss currents, so the pmos stack m6 + m5 needs about 0.45 V against Vsg(m7) = 0.45 V.
  An nmos second stage moves the same squeeze to the nmos stack, which carries the larger current,
  so we did not simulate it further. A long pmos load without a cascode gives far under 40 dB at
  ff. Attempts at a cascode bias that tracks Vsg(m7), loop bench in a copy of the tree:
  - one pmos diode for the cascode gate (m7 16 um, m5 32 um, cascode current 20 uA): ff m5 35 mV,
    m4 37 mV; m6's Vsd grew 2.1 times from ss to ff against 1.8 times for its Vdsat;
  - m5 48 um, m6 30u/0.4u: ff m5 22 mV, the same over-tracking;
  - a replica of m7 (diode) shifted down by an nmos diode: replica 1 um, ff m5 -108 mV; 4 um,
    1 mV; 10 um, 55 mV with tt 109 mV and ss 50 mV. Kept, then m1 64 um for the ss crossover and
    m6, mpd 22u/0.3u at 1:1 for the CMFB pole.
  Schematic loop bench: MDAC margin 76.0, 76.1, 76.3 deg; CMFB 62.9, 64.0, 62.8 deg; headroom
  108.6, 59.2, 53.3 mV; crossover 42.9, 32.2, 55.9 MHz; gain at full swing 67.1, 67.2, 65.7 dB at
  tt, ss, ff (`signoff sim ... loop`, 2026-12-21). Settle at ss 0.0011 mV. Op-amp supply about
  492 uA at tt.
- **Budgets still missed by the op-amp.** Integrated noise 176 uV at ss and 203 uV at tt against
  130 uV: the per-device summary at tt puts 57 % of the noise power in the op-amp, and the
  switches of both pairs and of the comparator mux alone give about 130 uV, so this figure cannot
  meet 130 uV through the op-amp; a larger Cc with more stage-1 current (R21) costs the ff headroom
  (m5 keeps 53 mV) or slewing and was not tried. Slewing at ss stays 31.2 ns against 15 ns (20 uA
  into Cc); the 75 ns error has a wide margin on the schematic. Unity gain at ss 68.6 MHz against
  70 MHz.
- **Loop bench operating point.** 1 MH DC-only inductors stalled the transient; the operating point
  with floating capacitor nodes gave NaN. Fix: a series 1e15 ohm during the transient switched to
  1 ohm for op and ac, and rshunt = 1e12.
- **Loop bench read an unsettled CMFB.** At ff the output common mode read +18 to +35 mV: the
  bench took its state 600 ns after start, with the SC CMFB still converging (about 20 % a cycle).
  Fix: 1.5 us of tracking before four amplify phases, the CMFB node started at vbcm read from a
  2 ns run, and a settled check on the CMFB node over one cycle and the residue over the last
  10 ns (drift_mv). Output CM at ff is then +3.5 mV. A check of the differential residue from cycle
  to cycle could not hold: the stage doubles its residue error each cycle.
- **Phase margin printed one turn off** (409.8 deg, a true 50 deg). Fix: margins modulo 360 deg.
- **Planted Miller fault ended in an ngspice exit.** With 60 fF the loop oscillates and never
  settles, and the bench stopped, which signoff counts as an error rather than a caught row. Fix:
  an unsettled loop is linearised around its nominal levels and its margins printed (23.9, 30.1,
  20.2 deg at tt, ss, ff).
- **The planted Miller fault on the extraction held CI (second CI run of 2026-12-21).** The tt run
  passed the loop bench's 15-minute limit and the ss run stopped with "timestep too small" at
  1.50 us, so signoff saw no value at two corners and called the fault an error, not a catch. With
  60 fF the loop oscillates from the moment it closes, and both the op's pseudo-transient fallback
  (10 us by default) and the 1.9 us run spent their time on small steps. Fix: a 300 ns run first,
  with a 300 ns op fallback, reads the output differential over 265 to 295 ns in unity feedback
  (healthy: 0.5 to 3 uV peak to peak; faulted: 33 to 341 mV); above 20 mV, or a run that stops
  early, the loop is linearised at once around its nominal levels (boosted gates at their side
  plus 0.8 VDD, the CMFB node where a first op puts the output CM at VCMO).
  Faulted runs then take about 3 minutes and read 16.5, 22.1 and 14.5 deg at tt, ss and ff
  (extracted core, hand-run copies of the fault, 2026-12-21). The healthy path runs as before,
  but after the check its operating point lands elsewhere: tt margins 73.2 / 58.3 deg against
  70.1 / 56.4 (signoff sim ... loop --corner tt, 2026-12-21). The snapshots differ in the
  residue they hold (output differential 0.528 V against 0.479 V in state A; the output CM still
  moves 4 to 8 mV a cycle in both), and the margins follow the output level. The bench states its
  target as the full 0.5 V swing, which both runs are near; the spread of about 3 deg is the
  bench's own uncertainty.
- **Transient fallback in the operating points.** The loop and settle decks' first op (to read
  vbcm) and the switch bench's leakage ops converged only through ngspice's transient fallback.
  Fix: vbcm read from a short transient; the leakage ops hold the summing nodes at VCMI and the
  CMFB node at 0.3 V through DC-only paths.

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

- **Boost capacitors of the comparator mux never charged (design-review R15).** At ss the first
  conversion after `ready` read 256 for an input of code 45: `msel` held the VIN side of both
  comparators' mux on from reset, so those boost capacitors never charged and the comparators saw
  no input at the D1 strobe. Fix: clockgen gates the mux (selv = msel & ge, selo = !msel & ge), so
  both sides open in every gap and recharge, in every state. The first gate was g, which opened
  the mux 0.34 to 0.40 ns after the strobe at ss, while the StrongARM evaluated: the high trip
  point moved by +12 to +16 mV there (decision bench at ss, trip bounded to +14..+18 mV; +2 mV
  with the mux ungated). With the early edge ge the mux opens before the strobe.
- **Level latches moved into the sequencer.** Two output registers on the rising clock edge drive
  trk and sel, which now change inside the gap; clockgen's two gate latches (36 MOSFETs) went. The
  registers' clock-to-output delay must exceed clockgen's clock-to-ge delay (about 0.15 ns) and
  stay under the gap.
- **Decision bench swept past the trip point.** With two conversions and a slow ramp, every strobe
  of a conversion lay on one side of the trip (tt: all 0, then all +1). Fix: the overdrive sweeps
  -20 to +20 mV over the nine DAC-driving strobes of the first conversion and back over the second.
- **Resumed decks never raised ready.** The sequencer resets on a falling edge of rst_n, and a deck
  that starts from the power-up state starts with rst_n low. Fix in the tester: a copy of rst_n,
  initialised high, falls at time 0.
- **Hand-off between decks.** The power-up deck stores every node for its last 2 ns and writes
  them; each resumed deck gives them as `.ic` (no uic), and the operating point holds them and
  solves the PSP internal nodes. Resumed decks start within 5 uV of the stored state (tt), and a
  resumed deck draws the same mismatch sample as its power-up deck (delvto of three MOSFETs
  compared). The bridges start at 0 V for about 0.6 ns in a resumed deck, before the tester's
  reset levels arrive, which nudges the switches once about 1 us before the first D1 strobe.

- **Weights right after ready against weights after twenty conversions (design-review R5).**
  `make testmode` (CONVERT_PROGRAM=r5, one deck of 72.2 us at tt, 3,548 CPU-s, 2026-12-21): the
  test pairs at once after `ready` gave G_A 1.998535, G_B 1.997673 (W 0x80268018); after twenty
  conversions G_A 1.997838, G_B 1.996668 (W 0x80378023): -349 ppm and -503 ppm against the
  200 ppm weight budget. The converter is still moving after the 60-cycle wait, or its state
  after a run of conversions differs from the one after idle; not found yet. The convert bench
  measures its weights from the power-up state (the early case), and its codes held at tt.
  Open. The run takes about an hour at tt and does not fit the bench's 90 minutes at ss.
- **A tran with TSTART needs TMAX.** Without it ngspice takes (TSTOP - TSTART)/50 as the largest
  step for the whole deck: 40 ps for the power-up deck's 2 ns store window.

- **The ss power-up deck stopped in the supply ramp.** In the second CI run of 2026-12-21 the
  convert bench's power-up deck at ss (extracted core) stopped with "Timestep too small" at
  758.4 ns, 7.9 ns after a rising clock edge and outside the time grid, while the supply was still
  ramping; the ripple decks at ss, which start the same way with the same cells, ran past it.
  Fixed by the ramp grid (CI time, third round): on the second layout convert at ss reads
  function 1 LSB, linearity 1.25 LSB, first_error_lsb 2, idle_error_lsb 1 (tt 2, 1.009, 2, 2; ff
  3, 1.549, 1, 1; signoff sim ... convert --corner tt,ss,ff, 2026-12-21).

- **Supply ripple read against the first conversion (rows open in both CI runs of 2026-12-21).**
  The ripple bench compared every rippled conversion with a clean one that was the first
  conversion after ready in the sample's power-up deck. Split into resumed decks (extracted core,
  second layout, tt, 2 samples), every rippled deck of sample 1 read +1 code (x +1.5 LSB) over
  it, at all six delays alike, which a ripple cannot do. Fix: the clean conversion runs in a
  resumed deck of its own from the same state, like the rippled ones. Then tt reads 0 and 1 LSB
  (one delay, 36 ns, moves 1 code in sample 2) and ss 0 LSB on sample 1 (signoff sim ... ripple
  --corner tt,ss --samples 2, 2026-12-21). The rows of the first layout (2 to 4 LSB) carried the
  same bias. The first conversion's offset fits the weight drift of R5 (the state after ready is
  not yet the state after a run of conversions).

## Drawn core (layout/mdac_core.py)

- **Miller capacitors floating in the first LVS.** The cmim PCell insets its top metal 0.55 um from
  the MIM edge at 20 um but 0.15 um at 12.9 um, and the tab assumed 0.15. Fix: the tab starts from
  the PCell's own top-metal edge.
- **Four capacitors short in the first LVS.** They were the estimated wire loads of the schematic,
  which the drawn wires replace. Fix: the wire-load capacitors left cells/mdac_core.sp.
- **First DRC, 14 rules.** One swapped argument put n-type taps in the nmos rows; taps too close to
  devices; Metal1 via pads under the minimum area; short single-terminal Metal3 tracks; array
  columns packed too tightly; the 20 um capacitor's tab outside its plate; a pin box off its track;
  the poly resistor next to an nmos. All fixed.
- **Top plates coupled to the other pair's bottoms.** The first extraction gave a residue error
  of -31.8 mV at ss: the array's Metal4 drops ran at 0.5 um pitch for up to 90 um (10 fF between a
  top plate and a bottom plate of the other pair). Fix: 1 um pitch with a vss line between
  neighbours; -2.0 mV. Each top plate then carries about 110 fF, 80 fF of it to vss.
- **A failing script exited 0.** `sys.exit(message)` inside `klayout -zz` prints nothing and exits
  with status 0, so a device left unplaced gave no GDS and no error. Fix: failures raise.

- **The op-amp's replica redrawn.** The m7 replica was one 14 um finger, while the kit's sg13_lv
  pmos raises |Vth| sharply in fingers wider than about 10 um. Made m7's own size (18 um in 8
  fingers): ff headroom 70.1 mV (14 um in 6 fingers gave 58.0 mV, 13.5 um 56.3 mV); headroom bench
  on the schematic 120.2, 59.0, 70.1 mV at tt, ss, ff, ss set by m7a at the top of the swing.
- **Off-grid gate bars after the op-amp change.** m6 and mpd are 22 um in 6 fingers (3.667 um); the
  gate bar was not snapped and DRC failed on 5 grid rules. Fix: snap to the 5 nm grid.
- **The loop bench read device internals.** The extracted netlist renumbers and splits devices, so
  the headroom probes voided the run. The loop bench now prints only what node voltages give; the
  headroom check moved to benches/headroom.sp in a schematic development configuration.
- **The planted Miller fault missed on the extraction.** The patch changes the schematic, while
  signoff simulates the drawn 0.6 pF: with the committed GDS the extracted margin was the unfaulted
  65.2 deg. The layout script reads its sizes from the cells, so the fault's entry redraws the core
  in its copy; caught at 12.3 deg (ss, extracted). The script drew every cap_cmim square and, on a
  2 um plate, shorted its two tabs: both fixed, the product GDS unchanged.
- **Extracted output common mode.** Clock gate drops of the CMFB switches ran the whole channel
  beside the sense and refresh capacitor nodes (ck1 to cmfb 2.24 fF). Clock tracks first in every
  channel cut it to 0.52 fF and the settle bench's output CM from -28.0 to -17.3 mV at ss; the loop
  bench then stops at its operating-point check, -11.7 mV from VCMO against 10 mV (schematic
  -6.0 mV). Keeping other Metal4 out from under the CMFB capacitors pushed those wires beside the
  boosted gates (up to +34 fF) and broke settling, so it was reverted. Open: shield or mirror the
  CMFB nets.

- **Boosted switches weak on the extracted core.** In the CI run of 2026-12-21 the switch bench on
  the extraction read the input switch at 3406 ohm (tt) and 54.9 kohm (ss) against 2000 ohm, and
  the Cf switch at 2764 ohm at ss against 1000 ohm (schematic 1168 and 1786 ohm; 571 ohm). The
  drawn boosted-gate nets carry tens of fF that the schematic's gates do not (up to 42 fF on the
  gfbn net), and the boost capacitor shares its charge with them: cb / (cb + Cg + Cpar) falls
  and with it the gate drive, worst at ss where the overdrive is smallest. Open: larger boost
  capacitors, or the boost circuits drawn next to their switches.
- **Supply ripple reaches the residue on the extracted core.** The same ripple bench moves the
  mid-scale code by 2 to 3 LSB on the extraction and by 0 LSB on the schematic core (tt, two
  samples, `signoff sim ... ripple --samples 2 --schematic`). Open: the drawn core's supply
  coupling into the top plates and summing nodes.

- **Boosted switches on the extraction (switch_ron_in 54.9 kohm, switch_ron_fb 2764 ohm at ss in
  the second CI run of 2026-12-21).** Probing the boost nodes at ss showed plain charge sharing:
  extracted g - a was 0.79 V at a = 0.3 V and 0.71 V at a = 0.9 V (schematic 0.97 V flat), and at
  ss, -40 C the switch threshold with body effect near 0.85 V is about 0.70 V. The wiring, not the
  gates, took the boost: g carried 23 to 37 fF and ct 14 to 30 fF (switch gates about 1 fF per
  um), because the boost rows sat 200 um of Metal4 below their switches, every net had a channel
  level of its own, and every mxp shared one well at the row's end (x beside other boosts' ct, 5
  fF; one gate 7 fF into the op-amp's o1b). Attempts, each with the switch bench at ss on the
  extraction:
  - boost rows moved under the switch row, each mxp beside its own ct well: 5250 / 2674 ohm;
  - channel tracks packed (nets whose spans are apart share a level), spines near each net's
    middle, core 334 to 253 um tall: 4384 / 3464 ohm;
  - switches doubled (input 2/2/4 um, output 4/4 um, Cf 8 um) and taller boost capacitors (237 fF
    for input and output, 296 fF for Cf), mchg and mbotoff 2 um so that 300 fF recharge within the
    2.5 ns gap at ss: 971 / 404 ohm; with each side's switches aligned over their own boost,
    940 / 321 ohm (tt 586 / 197, ff 535 / 126; schematic at ss 694 / 222).
  The boosts recharge to 1.075 and 1.068 V of 1.080 V within the gap at ss (settle deck rerun
  with the boost nodes saved).
- **Summing node picked up boosted edges.** With the top-plate and summing switches moved after the
  Cf switch, sin took 2.7 fF from gfap, 1.8 fF from a boost bottom and 4.6 fF from ta, and the
  extracted settle deck at ss read a residue error of -26.1 mV (-3.8 mV before). Fix: t and s
  switches first in each side again; the summing nodes and top plates get free channel levels on
  both sides and 1.5 um to other Metal4 (resid_err -3.8 mV, error 0.165 mV).
- **Extracted output CM moved with channel packing.** Packing the op-amp's own channels took the
  loop bench's output CM at ss to -10.8 mV (-14.2 mV with the CMFB nodes guarded too), past the
  bench's 10 mV gate; mcm's width had been centred on the old CMFB wiring. A wider mcm made it
  worse (-16.2 mV) and 19 fF more on cmfb changed nothing. Fix: only the switch and boost rows are
  packed; -8.6 mV at ss. At 105 C and 1.08 V the output CM reads +10.3 mV (tt) and +11.2 mV (ss),
  where the bench refuses to measure; CI runs that crossing at ff only (+8.8 mV). Re-centring
  mcm for this layout is still to do.
- **Extracted device count.** The extraction simulates every gate finger as a device: 371 MOSFETs
  in the extracted core against 186 in the schematic. Plain switches and DAC devices went to one
  finger, m1 and m5 to 8 fingers (ABBA groups of 4 kept), m6 and mpd to 4, m7 and its replica to
  4 (the replica keeps m7's finger width). Halving m0 and mcm as well moved the output CM from
  -8.7 to -52 mV (their fingers match the 4 um mb0 and mn4 they mirror), and m8 at 4 fingers
  cost m7 its headroom (49.6 mV at ss); those keep their fingers. Extracted core: 261 MOSFETs;
  schematic headroom 122.6 / 58.8 / 74.8 mV (tt, ss, ff).

## Real-number model (model/, benches/modelparams.tcl, benches/model.tcl)

- **Parameter decks on a copied netlist.** The first residue deck ran on an old extraction and read
  residues tens of mV off, with the input switches' gates only 0.46 to 0.69 V above VIN. Fix: the
  decks include only the run's own $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
- **Residue deck opened the input switches before the top plates.** The deck's controls opened
  every switch other than the top plates 0.5 ns before the phase end, although its comment said
  after, so pair A sampled with the bottom plates floating first. The fitted gain read 1.975 at tt
  and 1.966 at ff, and the weight procedure rejected the model's own test mode there ("implausible
  W", runs build/model_w/tt1 and ff1). With the top plates first, as clockgen does it, the gain
  reads 2.012 at tt and the model's test mode gives G_A 2.0055 against the transistors' 2.0027
  (`signoff sim build/lead/mdev.toml model --corner tt`, 2026-12-21, a copy of the benches).
- **Input memory in the residue deck.** With one 100 ns tracking phase a residue kept about
  2.5 mV per volt of the previous input, which the fit took as gain and D = 0 level. Fix: the
  held input moves by at most 0.375 V between cycles, D = 0 and D = +-1 are taken at the same held
  input, and the fit carries a memory term that the model does not use.
- **Held-output coupling.** Pair B's residue moved by 5.5 mV per volt of the output that the
  op-amp held while B sampled (pair A 0.45 mV per volt, build/model/exp1/hist_b). The other pair's
  bottom plates sit on the output during a hold, and their drawn wiring couples to this pair's top
  plate. The fit and the model carry it per pair as r = f(y) + kappa (held - r).
- **Over-range residues grew without limit** in the first model and the ramp reached only three
  codes. Fix: the output is clamped at the op-amp's swing, which the loop deck measures.
- **Icarus 13.** A string array with an initialiser crashed vvp at time 0, and a ternary of string
  literals of unequal width padded a record field with a space. Fixes: names from a function, the
  force value through a string variable.
- **ngspice's `rusage all` prints no CPU time on this build.** Each parameter deck runs under bash,
  whose `times` gives the CPU of its children.
- **D = 0 level of each pair (model SNDR at ss below 57 dB).** With D = 0 one Cs half of each side
  sits on REFP and the other on REFN, and the residue decks found a D = 0 level of 1.48 mV on pair
  A and 1.22 mV on pair B at ss (run build/model_w/r6). The weight word cannot carry it, and the
  model read 55.6 dB (58.5 dB with the levels removed). The mismatch runs of the whole converter
  agree: their test mode at both thresholds fits the D = 0 level of each pair at -1.8 and -2.4 mV
  (make mc, below). Cause: the array channel ran its Metal3 tracks side by side in the order the
  drops came, so one Cs half's bottom-plate track ran beside its own top-plate track over most of
  the array (5.0 fF against 1.7 fF for the other half). Fix in layout/mdac_core.py: a vss Metal3
  line between every two channel tracks and a vss Metal4 shield past the last drop of each array
  column. The D = 0 levels fell to -0.093 and -0.026 mV (layout run build/layout3/m8, ss).
- **Pair B's coupling in the drawn core.** The sin spine ran 2.35 um from the goap spine for 41 um
  and under goap's boost capacitor, which put 3.7 fF from nodes that follow the held output onto
  sin; sip had the mirror fault with pair B's boosts, which cancelled pair A's own. Fix: the
  summing-node and top-plate spines keep 3 um from the output and feedback boost nets, never pass
  under their boost capacitors, and run between grounded vss Metal4 lines; the switch channel has
  vss Metal3 lines beside those tracks. Each pair's coupling to the other pair's output followers
  went from 0.55 and 6.09 fF to 1.47 and 1.46 fF, and the fitted coupling to 0.456 % and 0.429 %
  (run m8). The summing nodes carry more capacitance (tap 104 to 131 fF, sin 27 to 41 fF), which
  lowers the loop crossover at ss by 3 % (28.07 MHz, margin 72.8 deg). signoff/mdac_core.toml on
  that layout: DRC clean, LVS match, settling 0.0307 mV at ss (0.111 mV before).

- **Comparator mux kick on the sampled charge.** With the array shields in, the model still read
  56.1 dB at ss, and the schematic alone showed 0.51 % of held-output coupling on both pairs. The
  comparators' op-amp-side mux opened on clockgen's early edge, at the instant the sampling pair's
  top plates open, so the mux switches' channel charge reached the sampled charge. Moving that
  pulse 5 ns later in a copy of the decks took the schematic's coupling to 0.031 %. Fix in
  cells/clockgen.sp: the op-amp side follows g, 0.4 ns after the top plates; the VIN side keeps
  the early edge (gated by g it had moved the high trip point by +12 mV). The benches that drive
  the mux from sources (settle, loop, headroom, the model's residue decks) follow. Results at ss:
  the model's fitted gains 2.0002 and 1.9992 (2.0099 and 2.0069 before), coupling 0.16 %, SNDR
  58.24 dB, INL 0.39 LSB, DNL 0.48 LSB (`signoff sim signoff/cyclic_adc.toml model --corner ss`,
  build/lead/model_ss2); the settle bench's settled residue error -0.16 mV (-3.76 mV before) and
  the convert bench's straight-line error 0.576, 0.401 and 0.000 LSB at tt, ss and ff (1.009,
  1.250 and 1.549 before, `signoff sim signoff/cyclic_adc.toml convert --corner tt,ss,ff`,
  build/lead/cv3).
- **The model's slew rate at ff read 0.8 V/us.** At ff a 1 V step had settled by the first probe
  at 20 ns, so the steepest stretch between probes was the settled tail, and the model's codes were
  up to 296 LSB off the transistors' (agree_lsb in build/lead/cv3). Fix: probes at 3, 6, 9, 12 and
  15 ns as well; the slew rate reads 88.6 V/us at ff, 53.3 at tt and 30.2 at ss, and the model's
  codes of the eight held inputs lie within 1 LSB of the transistors' at all three corners with
  each run's weight word.
- **Second circuit fault (not found).** The model's SNDR at ss has 1.24 dB of margin. Slips in the
  schematic blocks, each tried on the model bench at ss in a copy of the tree: a ladder unit three
  units long 57.19 dB (thresholds +-84 mV off), four units 57.31 dB (+-112 mV), five units or both
  inner units at three saturated the test records and the weight procedure rejected the part (no
  value); the comparators' hold capacitors left out 57.17 dB (+-103 mV); the op-amp's CMFB mirror
  at 12.2 or 20.2 um 58.21 and 58.25 dB; the bias output mirror at half width did not move the
  SNDR, and at a tenth the weights were rejected. Offsets inside the redundancy are corrected, and
  linear settling errors calibrate out with the weights; the terms that the weights cannot carry
  come from the drawn core. Open in signoff/pending.

## Logic and the flow (rtl/adc_logic.sv, benches/logic_tb.sv, flow/)

- **First flow run too slow.** At 40 % utilisation with ABC's speed script (5,693 cells) detailed
  routing spent 11 CPU-minutes on two passes and left 1,157 violations, mostly Metal2 shorts at
  the cells' pins. Fix: ABC's area script (4,761 cells), 30 % utilisation, density 0.45 and one
  site of padding each side. Pin access fell from 116 to 13 CPU-s and the route ends clean in
  about 7 CPU-minutes.
- **Logic power.** The default input activity treats the weight word as toggling and gave 473 uW
  at the slow corner. The weight word, reset and test inputs are held, and the decisions toggle
  half a time a cycle, which gives 266 uW with the typical library (flow/activity.tcl).
- **Testbench slips in Icarus.** No `case` on a string, `edge` is a keyword, and an unsigned code
  compared with `ideal - 1` went unsigned at code 0. Fixes: an if chain, another name, a cast.
- **The last decision's weight is nearly invisible in the codes.** With G_A = 2.010 and
  G_B = 1.992 it moves x by about 9e-6, so only conversions within that distance of a code edge
  show a slip there. The testbench checks the streamed pair of every decision and recombines the
  decisions with the real-number formula, and its 2,000-point ramp must hold at least three
  conversions whose code depends on the last decision's pair.

## CI time

- **Whole-converter decks too slow for CI at ss (2026-12-20).** The first full CI run on a clean
  clone ran the convert bench at tt, ss and ff: tt and ff took 40 to 56 minutes a deck, and the ss
  decks passed their time-out. About 610 MOSFETs at 90 s per simulated us at tt, and 9.2 us of
  every deck in the supply ramp, the 6 us wait and a dummy conversion. CI then left ss out and
  took 59.5 minutes and 367 CPU-minutes.
- **Levers taken (2026-12-21), each with what it gave:**
  - one power-up deck per corner, the other decks started from its node voltages: convert
    55 us to 42.5 us of simulated time a corner, with ss in (tt run: 2,884 CPU-s at 68 s/us,
    with other runs sharing the machine);
  - the ripple bench as one deck a sample with a 20-cycle wait: 24.5 us to 17.4 us a sample
    (tt, 2 samples: 708 and 740 CPU-s, 41 to 43 s/us, schematic core);
  - clockgen's level latches moved into the sequencer: 620 to 584 MOSFETs;
  - the decision bench over two conversions: 7 us to 5 us a corner (154 to 177 s at tt and ss);
  - the offset search in ten steps instead of twelve;
  - KLU stays in the decision bench only: the whole-converter decks' .ic stopped it (Simulation
    set-up); a largest step of 3 ns and a sparser time grid were tried and dropped.
- **Costs that came with the work.** The extracted core splits every multi-finger device: the
  whole converter simulates 766 PSP instances against 584 on the schematic. In CI the whole-
  converter decks share the 8 cores with everything else, and a ripple sample took 1,551 to
  1,728 CPU-s (89 to 100 s/us) in the first CI run of the day.
- **The second CI run of 2026-12-21 (clean clone of 1a0cc9f).** The spec check took 4,902 s on 8
  cores; the whole-converter decks alone took about 543 CPU-minutes (convert tt 6,911 s and ff
  7,017 s, the ss power-up deck stopped early; ripple 2,535 to 4,516 s a sample, 100 to 160 s per
  simulated us with every core busy and more processes than cores). The budget of 200
  CPU-minutes for the whole run is missed by about three times, and a 2-core machine would not
  finish within CI's 120 minutes. Open. Next levers: the cause of the "timestep too small" stops
  (a sparse grid with a 3 ns largest step took half the points in a 3 us deck), fewer devices (the
  comparators' shared input mux, the level decoding in the sequencer), and the extracted core's
  split fingers (766 PSP instances where the schematic has 584).
- **Levers of the third round (hand-run copies of CI decks, 2026-12-21).** Deck A is a ripple
  sample's deck cut at 5.4 us (supply ramp, 20-cycle wait, one conversion, tt, extracted core);
  deck ssA the same at ss cut at 3 us. Where the machine was shared the load time rose too, so the
  factor and solve times compare better than the totals.
  - KLU in place of the default solver: A 720 s to 391 s (factor 203 s to 29 s, 17,658 and 17,655
    points), ssA 598 s to 208 s (factor 308 s to 15 s, 9,525 and 9,529 points). The extracted
    core's 3,041 parasitic capacitors had made factoring half of an ss deck. The resumed decks'
    "out of memory" under KLU was bisected over the 420 .ic lines of a resumed ss deck: the four
    inner nodes of the reference ladder (between two resistors, no capacitance). Those nodes now
    leave the state and the op finds them from REFP and REFN; every deck runs with KLU.
  - Time grid every 0.5 ns (A): 13,496 points against 17,658, 606 s against 720 s, ran through;
    with chgtol = 1e-13 as well it stopped at 2.45 us ("timestep too small"), at ss it ran 3 us.
    Grid every 0.25 ns with chgtol = 1e-13: 15,189 points, 634 s, ran through. Grid every 1 ns,
    no grid, no grid with rshunt = 1e12, and a smooth high-frequency source on a capacitor in
    place of the breakpoints (small steps without order resets) all stopped 3 to 4 ns after a
    rising edge (0.95 to 2.85 us). The breakpoints, with the first-order restart after each, are
    what carries the decks past the gap's end; a step limit alone does not. dh and dm held
    constant, or registered on the falling clock edge before the sequencer, stopped at the same
    instant as without, so the co-simulation's inputs are not the cause either. With one sample
    of each and no cause found, the 0.25 ns grid stays.
  - The ss power-up stop at 758.4 ns (8.4 ns after a rising edge, VDD at 0.91 V in the ramp) is
    deterministic and was reproduced on a copy of the CI deck. Bursts of 12 ns during the ramp
    ran it through (0.25 ns: 6,870 points to 1.3 us; 0.5 ns: 5,325 points), as did a 0.25 ns
    largest step (7,337 points). The power-up and quick decks now carry a second grid source with
    0.5 ns bursts of 12 ns after every edge up to 50 ns past reset.
  - A deck that still stops with "timestep too small" is run once more with a 0.25 ns largest
    step; its first log stays beside it (run_first.log) and its CPU is counted.
  - The first ss convert run with KLU and the ramp grid (hand-run, old layout) passed the ramp,
    but its resumed deck cv1 stopped at 7.736 us, 5.6 ns after a rising edge; the retry ran it.
    Slow transistors move the gap's edges past the 5 ns burst, so decks at ss corners now carry
    10 ns bursts.
  - The ripple bench's six rippled conversions run as decks of their own, started from the node
    voltages of the sample's power-up deck (ramp, wait, clean conversion), in parallel: a
    sample's longest chain falls from 17.4 us to about 8.9 us of simulated time, for about 2.4 us
    more in all (each resumed deck's four-cycle wait). In CI the ripple samples at ss had been
    the longest runs (2,753 to 4,473 s).
- **The third CI run of 2026-12-21 (clean clone of 30c6c48).** `.ci/run` took 49.4 minutes on 8
  cores and 322 CPU-minutes (95 minutes before, with ss convert stopping early), and signed off
  as SIGNOFF OPEN with only the model, logic, flow and the ff low-supply crossing open. The
  whole-converter decks took 284 CPU-minutes with ss in: convert tt 2,487 s, ss 3,180 s, ff
  2,512 s; ripple 1,196 to 1,208 s a sample at tt and 1,702 to 1,784 s at ss. No deck stopped and
  none needed its retry. A tt power-up deck runs at 76 s per simulated us: 3,570 points per us,
  3.25 Newton iterations each, 5.8 ms an iteration for 659 PSP instances, so device evaluation is
  about 85 % of the time. The budget (200 in all, 120 for these decks) is still missed by 1.6
  times; it stays open in signoff/pending.
- **The fourth CI run of 2026-12-21 (clean clone of f642698).** `.ci/run` took 79.0 minutes on
  8 cores and 421.2 CPU-minutes, with the model, logic and flow benches in. The deck pool had five
  slots (seven before), because a convert run at tt with five slots and little else on the machine
  ran its power-up deck at 41.9 s per simulated us against 76 in CI. In this CI run the tt decks
  still ran at 61 to 76 s per us, since the block benches, the model's parameter decks and signoff's
  other jobs share the cores, and signoff's eight jobs were held by whole-converter benches waiting
  for a slot, so the model, logic, flow, switch and decision benches started late. The convert
  decks took 3,040 s at tt, 3,904 s at ss and 3,009 s at ff (2,524, 3,164 and 2,542 s in a run
  with six slots and nothing else), the model bench's parameter decks 278 s, the flow 508 s. The
  budget is still missed; open.
