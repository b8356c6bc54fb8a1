# Crossings

The sign-off corners pair slow transistors with low supply, cold and worst-case passives, and fast
transistors with high supply, heat and best-case passives. A crossing is a point inside the
specification's ranges (1.08 to 1.32 V, -40 to 105 C) that pairs them the other way, such as
fast transistors hot at low supply. We run each block's shortest bench once at every crossing,
and at the ss corner itself, outside CI, before the corners count as closed.

| crossing | transistors | supply | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|
| ss hot | ss | 1.32 V | 105 C | wcs |
| ss (the ss corner) | ss | 1.08 V | -40 C | wcs |
| ff hot, low supply | ff | 1.08 V | 105 C | bcs |
| ff cold | ff | 1.32 V | -40 C | bcs |
| tt_rcwcs | tt | 1.2 V | 27 C | wcs |
| ff_rcwcs | ff | 1.32 V | 105 C | wcs |
| ss_rcbcs | ss | 1.08 V | -40 C | bcs |

Supply and temperature are set with `--at` on the locked corners, and two `--at` options combine.
The three passive crossings are corners of benches/crossings.toml, a development configuration that
includes signoff/cyclic_adc.toml and is not run by CI. The offset bench runs with `--samples 0`,
which gives one nominal run with no mismatch and judges no row. Its trip errors are therefore the
systematic part of the offset. The tt 3 sigma of the CI run (31.6 mV and 33.5 mV) leaves 16.5 mV for
that part under the 50 mV budget. The decision bench sweeps its overdrive from -20 to +20 mV and
back in 4 mV steps a strobe, so its records bound the high comparator's trip point to one step,
which the table gives.

## Results

All runs are from 2026-12-21, before the array and spine shields of the present layout and before
the comparators' op-amp-side mux moved to the late phase edge; they were not run again after those
changes. Each wrote to its own folder (`--out build/crossings/BENCH_CROSSING`),
and the passive crossings ran with `-j 1`, the startup bench with `-j 2`. The offset and decision
runs have the comparator mux that opens on clockgen's early edge, and the switch runs the 8 um
summing-node switch. The loop and headroom runs simulate the schematic. The settle runs simulate
the drawn MDAC core, extracted with its capacitances, as every row does once the core has its
layout. The op-amp's saturation margin comes from the headroom deck of benches/schematic.toml,
because it reads device internals that extraction renumbers. It has no passive corners, so it
ran at the supply and temperature crossings only.

| bench | block | crossing | figures | limit or budget | held | run |
|---|---|---|---|---|---|---|
| startup | bias | ss hot | start 0 us, Iref 12.04 uA, leg 0.01 nA | start <= 10 us, Iref >= 1 uA, leg <= 100 nA | yes | `signoff sim signoff/cyclic_adc.toml startup --corner ss --at vdd=1.32 --at temp=105` |
| startup | bias | ss | start 0.90 us, Iref 6.48 uA, leg 0.0008 nA | as above | yes | `signoff sim signoff/cyclic_adc.toml startup --corner ss` |
| startup | bias | ff hot, low supply | start 0 us, Iref 14.29 uA, leg 0.07 nA | as above | yes | `signoff sim signoff/cyclic_adc.toml startup --corner ff --at vdd=1.08 --at temp=105` |
| startup | bias | ff cold | start 0 us, Iref 10.77 uA, leg 10.1 nA | as above | yes | `signoff sim signoff/cyclic_adc.toml startup --corner ff --at vdd=1.32 --at temp=-40` |
| startup | bias | tt_rcwcs | start 0 us, Iref 9.20 uA, leg 0.009 nA | as above | yes | `signoff sim benches/crossings.toml startup --corner tt_rcwcs,ff_rcwcs,ss_rcbcs` |
| startup | bias | ff_rcwcs | start 0 us, Iref 12.77 uA, leg 28.1 nA | as above | yes | same run |
| startup | bias | ss_rcbcs | start 0.73 us, Iref 8.33 uA, leg 0.0005 nA | as above | yes | same run |
| offset | comparator, refladder | ss hot | trip +2.12 / -2.12 mV, decision 0.50 ns | mean share <= 16.5 mV, decision <= 2 ns | yes | `signoff sim signoff/cyclic_adc.toml offset --corner ss --at vdd=1.32 --at temp=105 --samples 0` |
| offset | comparator, refladder | ss | trip +0.12 / -0.12 mV, decision 0.73 ns | as above | yes | `signoff sim signoff/cyclic_adc.toml offset --corner ss --samples 0` |
| offset | comparator, refladder | ff hot, low supply | trip -3.12 / +3.62 mV, decision 0.39 ns | as above | yes | `signoff sim signoff/cyclic_adc.toml offset --corner ff --at vdd=1.08 --at temp=105 --samples 0` |
| offset | comparator, refladder | ff cold | trip +2.38 / -2.38 mV, decision 0.29 ns | as above | yes | `signoff sim signoff/cyclic_adc.toml offset --corner ff --at vdd=1.32 --at temp=-40 --samples 0` |
| offset | comparator, refladder | tt_rcwcs | trip +1.12 / -1.12 mV, decision 0.44 ns | as above | yes | `signoff sim benches/crossings.toml offset --corner tt_rcwcs,ff_rcwcs,ss_rcbcs --samples 0` |
| offset | comparator, refladder | ff_rcwcs | trip +0.62 / -0.12 mV, decision 0.31 ns | as above | yes | same run |
| offset | comparator, refladder | ss_rcbcs | trip -0.88 / +0.88 mV, decision 0.73 ns | as above | yes | same run |
| switch | MDAC switches | ss hot | R_on: in 1088, fb 320, top 196, sum 193, DAC p/n 1199/194 ohm, leakage 136 pA | in <= 2000, fb, top, sum <= 1000 ohm | yes | `signoff sim signoff/cyclic_adc.toml switch --corner ss --at vdd=1.32 --at temp=105` |
| switch | MDAC switches | ss | R_on: in 1786, fb 571, top 932, sum 908, DAC p/n 1006/922 ohm, leakage 13 pA | as above | yes | `signoff sim signoff/cyclic_adc.toml switch --corner ss` |
| switch | MDAC switches | ff hot, low supply | R_on: in 1709, fb 560, top 316, sum 314, DAC p/n 717/315 ohm, leakage 210 pA | as above | yes | `signoff sim signoff/cyclic_adc.toml switch --corner ff --at vdd=1.08 --at temp=105` |
| switch | MDAC switches | ff cold | R_on: in 845, fb 247, top 137, sum 135, DAC p/n 675/136 ohm, leakage 14 pA | as above | yes | `signoff sim signoff/cyclic_adc.toml switch --corner ff --at vdd=1.32 --at temp=-40` |
| switch | MDAC switches | tt_rcwcs | R_on: in 1112, fb 382, top 244, sum 240, DAC p/n 1066/242 ohm, leakage 10 pA | as above | yes | `signoff sim benches/crossings.toml switch --corner tt_rcwcs,ff_rcwcs,ss_rcbcs` |
| switch | MDAC switches | ff_rcwcs | R_on: in 1032, fb 247, top 152, sum 151, DAC p/n 627/152 ohm, leakage 181 pA | as above | yes | same run |
| switch | MDAC switches | ss_rcbcs | R_on: in 1977, fb 621, top 933, sum 912, DAC p/n 1006/922 ohm, leakage 13 pA | as above | yes | same run |
| decision | clockgen, decision, comparators | ss hot | 0 mismatches of 18, 11 zeros, trip +2 to +6 mV | 0 mismatches | yes | `signoff sim signoff/cyclic_adc.toml decision --corner ss --at vdd=1.32 --at temp=105` |
| decision | clockgen, decision, comparators | ss | 0 mismatches of 18, 15 zeros, trip +10 to +14 mV | 0 mismatches | yes (trip far off, see below) | `signoff sim signoff/cyclic_adc.toml decision --corner ss` |
| decision | clockgen, decision, comparators | ff hot, low supply | 0 mismatches of 18, 5 zeros, trip -10 to -6 mV | 0 mismatches | yes | `signoff sim signoff/cyclic_adc.toml decision --corner ff --at vdd=1.08 --at temp=105` |
| decision | clockgen, decision, comparators | ff cold | 0 mismatches of 18, 9 zeros, trip -2 to +2 mV | 0 mismatches | yes | `signoff sim signoff/cyclic_adc.toml decision --corner ff --at vdd=1.32 --at temp=-40` |
| decision | clockgen, decision, comparators | tt_rcwcs | 0 mismatches of 18, 11 zeros, trip +2 to +6 mV | 0 mismatches | yes | `signoff sim benches/crossings.toml decision --corner tt_rcwcs,ff_rcwcs,ss_rcbcs` |
| decision | clockgen, decision, comparators | ff_rcwcs | 0 mismatches of 18, 7 zeros, trip -6 to -2 mV | 0 mismatches | yes | same run |
| decision | clockgen, decision, comparators | ss_rcbcs | 0 mismatches of 18, 10 zeros, trip about +2 mV | 0 mismatches | yes | same run |
| loop | op-amp, MDAC | ss hot | MDAC 77.6 deg, CMFB 66.3 deg, op-amp gain 66.1 dB, loop gain 56.8 dB, crossover 38.3 MHz, noise 220 uV | MDAC >= 60 deg, CMFB >= 50 deg; op-amp gain >= 60 dB (budget) | yes | `signoff sim signoff/cyclic_adc.toml loop --corner ss --at vdd=1.32 --at temp=105` |
| loop | op-amp, MDAC | ss | MDAC 76.1 deg, CMFB 64.0 deg, op-amp gain 67.2 dB, loop gain 58.0 dB, crossover 32.2 MHz, noise 176 uV | as above | yes | `signoff sim signoff/cyclic_adc.toml loop --corner ss` |
| loop | op-amp, MDAC | ff hot, low supply | MDAC 76.8 deg, CMFB 63.5 deg, op-amp gain 48.9 dB, loop gain 38.1 dB, crossover 44.8 MHz, noise 247 uV | as above | margins yes, gain no | `signoff sim signoff/cyclic_adc.toml loop --corner ff --at vdd=1.08 --at temp=105` |
| loop | op-amp, MDAC | ff cold | MDAC 75.4 deg, CMFB 60.4 deg, op-amp gain 71.6 dB, loop gain 61.3 dB, crossover 59.5 MHz, noise 191 uV | as above | yes | `signoff sim signoff/cyclic_adc.toml loop --corner ff --at vdd=1.32 --at temp=-40` |
| loop | op-amp, MDAC | tt_rcwcs | MDAC 77.2 deg, CMFB 65.2 deg, op-amp gain 67.4 dB, loop gain 58.1 dB, crossover 36.6 MHz, noise 195 uV | as above | yes | `signoff sim benches/crossings.toml loop --corner tt_rcwcs,ff_rcwcs,ss_rcbcs` |
| loop | op-amp, MDAC | ff_rcwcs | MDAC 78.9 deg, CMFB 67.6 deg, op-amp gain 67.0 dB, loop gain 56.5 dB, crossover 40.5 MHz, noise 235 uV | as above | yes | same run |
| loop | op-amp, MDAC | ss_rcbcs | MDAC 73.4 deg, CMFB 59.2 deg, op-amp gain 66.1 dB, loop gain 56.2 dB, crossover 44.8 MHz, noise 192 uV | as above | yes | same run |
| settle (extracted core) | op-amp, MDAC | ss hot | error 0.187 mV, slewing 18.8 ns, static residue error -12.0 mV | error <= 0.5 mV (budget 0.1), slewing <= 15 ns (budget) | error yes, budgets no | `signoff sim signoff/cyclic_adc.toml settle --corner ss --at vdd=1.32 --at temp=105` |
| settle (extracted core) | op-amp, MDAC | ss | error 0.0085 mV, slewing 33.2 ns, static residue error -10.0 mV | as above | error yes, slewing no | `signoff sim signoff/cyclic_adc.toml settle --corner ss` |
| settle (extracted core) | op-amp, MDAC | ff hot, low supply | error 0.016 mV, slewing 14.3 ns, static residue error -16.3 mV | as above | yes | `signoff sim signoff/cyclic_adc.toml settle --corner ff --at vdd=1.08 --at temp=105` |
| settle (extracted core) | op-amp, MDAC | ff cold | error 0.280 mV, slewing 15.8 ns, static residue error -2.2 mV (second layout; the first stopped in its op, see below) | as above | error yes, slewing no | `signoff sim signoff/cyclic_adc.toml settle --corner ff --at vdd=1.32 --at temp=-40` (run again after the switch rework) |
| settle (extracted core) | op-amp, MDAC | tt_rcwcs | error 0.177 mV, slewing 23.2 ns, static residue error -3.2 mV (second layout; the first stopped in its op) | as above | error yes, slewing no | `signoff sim benches/crossings.toml settle --corner tt_rcwcs` (run again after the switch rework) |
| settle (extracted core) | op-amp, MDAC | ff_rcwcs | error 0.115 mV, slewing 17.3 ns, static residue error -12.8 mV | as above | error yes, budgets no | same run |
| settle (extracted core) | op-amp, MDAC | ss_rcbcs | error 0.040 mV, slewing 19.8 ns, static residue error -29.6 mV | as above | error yes, slewing no | same run |
| headroom | op-amp | ss hot | smallest Vds - Vdsat 82.9 mV | >= 50 mV (budget) | yes | `signoff sim benches/schematic.toml headroom --corner ss --at vdd=1.32 --at temp=105` |
| headroom | op-amp | ss | smallest Vds - Vdsat 59.0 mV | as above | yes | `signoff sim benches/schematic.toml headroom --corner ss` |
| headroom | op-amp | ff hot, low supply | smallest Vds - Vdsat -94.3 mV | as above | no | `signoff sim benches/schematic.toml headroom --corner ff --at vdd=1.08 --at temp=105` |
| headroom | op-amp | ff cold | smallest Vds - Vdsat 101.5 mV | as above | yes | `signoff sim benches/schematic.toml headroom --corner ff --at vdd=1.32 --at temp=-40` |

## Cases that fail or miss

- **High comparator's trip in the converter's timing.** The decision bench puts the high
  comparator's trip at +10 to +14 mV at ss and at -10 to -6 mV at ff, 1.08 V, 105 C, while the
  offset bench puts the nominal trip within 3.7 mV at every crossing. The decision records still
  match the DAC everywhere, so no row fails, but an offset of this size at ss leaves little of the
  50 mV budget for mismatch. Earlier runs on the same day point to part of the cause. With the mux
  select gated by the late phase gate, so that the mux opened 0.35 to 0.4 ns after the strobe while
  the StrongARM evaluated, the ss trip was +14 to +18 mV. A copy of that deck with the mux not gated
  tripped at about +2 mV. The mux now opens on clockgen's early edge, before the strobe, and the ss
  trip moved to +10 to +14 mV. The two benches still differ in the strobe driver (clockgen's delay
  gate against a kit buffer) and in how long the gates float on their hold capacitors before the
  strobe. The cause of the remaining spread is not found yet.
- **Op-amp out of saturation at ff, 1.08 V, 105 C.** The headroom deck finds a device 94 mV
  out of saturation at full swing, where the plan's budget keeps every device 50 mV inside, and
  the loop bench reads 48.9 dB of op-amp gain (loop gain 38.1 dB) against 66 to 72 dB at the
  other crossings.
  Fast and hot is the worst case for the stage-1 pmos side, and the low supply takes another
  0.24 V of headroom. Both phase margins still hold (76.8 and 63.5 deg), and the settling error
  there is 0.016 mV. This is design-review R18 at a crossing, and it is open.
- **Settle stopped at ff cold and at tt_rcwcs on the first layout.** Both runs failed before the
  transient, with "Error: Transient op failed, timestep too small" after gmin and source stepping
  failed, and "Timestep too small; initial timepoint: trouble with node vdd". The same deck ran
  at tt, ss, ff at 1.08 V and the other passive crossings, so the failure was in the initial
  operating point of that extracted netlist. On the second layout (boost rows under their
  switches, fewer fingers) both run and hold: 0.280 mV at ff cold and 0.177 mV at tt_rcwcs.
- **Noise, slewing and settling budgets.** The op-amp's input-referred noise is 176 to 247 uV
  against the 130 uV budget at every crossing, and the 1 V step slews for 33 ns at ss against
  15 ns. The settling error reaches 0.187 mV at ss hot and 0.115 mV at ff_rcwcs, within the
  0.5 mV limit but over the 0.1 mV budget. These are budgets of the plan, not rows
  (design-review R21 and the settling budget).
- **Input switch at ss_rcbcs.** The input sampling switch reaches 1977 ohm against its 2000 ohm
  budget with ss transistors and bcs passives, and 1786 ohm at ss. The bcs boost capacitor is
  smaller, so the boosted gate drive is lower. It holds, with 23 ohm to spare.


The loop and settle crossings above ran before the op-amp gained its charge-cancelling dummies on
the CMFB switches and a new CMFB mirror ratio (which brought the extracted output common mode
within 10 mV at tt, ss and ff). Those crossings have not been run again since. The two cases
that missed are kept as rows of signoff/cyclic_adc.toml (`opamp_gain_ff_low_supply`, listed in
signoff/pending, and `settling_ff_cold`, which holds on the second layout).
