* clockgen: phase edges of the cyclic converter, from the rising edge of the 10 MHz bench clock.
*
* The sequencer's registers change two levels just after the rising clock edge, inside the gap:
* trk (this phase tracks) and sel (pair A is around the op-amp in this phase). Their clock-to-output
* delay must exceed the clock-to-ge delay here (about 0.15 ns) and stay under the gap.
* Every switch control is (decoded level) AND (a phase-active gate):
*   ge  low for the gap after each rising edge: opens the sampling pair's top plates first
*   g   ge delayed by a delay gate (about 0.4 ns at tt): opens every other switch after the top
*       plates, and closes the next phase's switches after the gap
* The gap (about 2.5 ns at tt) is an rppd/cap_cmim RC on the clock, squared by two inverters; the
* levels change inside it, so no switch sees their change. Decoding (S = sel, T = trk):
*   tA = !S & ge          tB = S & ge           (sampling pair: top plates on VCMI)
*   sA = S & g            sB = !S & g           (feedback pair: top plates on the summing node)
*   iA = !S & T & g       iB = S & T & g        (tracking pair: bottom plates on VIN)
*   oA = (S == T) & g     oB = (S != T) & g     (Cs bottoms on the output: hold, or residue sample)
*   fA = (S | !T) & g     fB = (!S | !T) & g    (Cf bottom on the output)
*   ampA = S & !T & g     ampB = !S & !T & g    (DAC enable, to the decision block)
* The comparators evaluate while cstb is high (the clock, delayed past the top-plate edge);
* capw (cstb & !g) is the decision capture window, which closes as the DAC switches close.
* The CMFB refresh phases ck1 (clock high) and ck2 (clock low) run in every state, separated by
* the same RC gap. selv and selo are the comparators' mux selects: msel from the sequencer,
* each side on only while ge is high.
* All gates are kit standard cells at transistor level, with no storage.
*
.subckt clockgen clk trk sel msel
+ ta sa ia ia_b oa oa_b fa fa_b ampa
+ tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw selv selo ck1 ck1b ck2 ck2b vdd vss

* clock input: the bench drives clk through 50 ohm; one inverter of input load, then a driver
xi0 ckn clk vdd vss sg13g2_inv_1
xi1 ck ckn vdd vss sg13g2_inv_4
* level complements
xi2 tln trk vdd vss sg13g2_inv_1
xi3 sln sel vdd vss sg13g2_inv_1

* gap: ck through rppd 30 kohm (w 0.5 um, l 58 um at 260 ohm/sq) into 100 fF of cap_cmim;
* tau = 3 ns, the inverter trips near 0.7 tau (about 2.1 ns at tt); +-15 % over corners
xr0 ck rcn vss rppd w=0.5u l=58u b=0
xc0 rcn vss cap_cmim w=8.2u l=8.2u
xi4 ckdn rcn vdd vss sg13g2_inv_1
xi5 ckd ckdn vdd vss sg13g2_inv_1
* ge = !(ck & !ckd): low from the rising edge until the delayed clock follows
xn0 ge ck ckdn vdd vss sg13g2_nand2_1
xi6 gen ge vdd vss sg13g2_inv_1
* g: ge a delay gate later (0.35-0.45 ns at tt), drives many gate inputs
xd0 g ge vdd vss sg13g2_dlygate4sd1_1
xi7 gn g vdd vss sg13g2_inv_2

* top plates (early edge): nor of the inverted terms
xt0 ta sel gen vdd vss sg13g2_nor2_2
xt1 tb sln gen vdd vss sg13g2_nor2_2
* summing-node switches
xs0 sa sln gn vdd vss sg13g2_nor2_2
xs1 sb sel gn vdd vss sg13g2_nor2_2
* input sampling (bootstrapped switches take the level and its complement)
xia ia_b sln trk g vdd vss sg13g2_nand3_1
xib ib_b sel trk g vdd vss sg13g2_nand3_1
xia1 ia ia_b vdd vss sg13g2_inv_1
xib1 ib ib_b vdd vss sg13g2_inv_1
* Cs bottoms to the output: hold (feedback pair while tracking) or residue sampling
xx0 eq sel trk vdd vss sg13g2_xnor2_1
xx1 ne eq vdd vss sg13g2_inv_1
xoa oa_b eq g vdd vss sg13g2_nand2_1
xob ob_b ne g vdd vss sg13g2_nand2_1
xoa1 oa oa_b vdd vss sg13g2_inv_1
xob1 ob ob_b vdd vss sg13g2_inv_1
* Cf bottom to the output: always for the feedback pair, and for the sampling pair outside tracking
xfa fa_b sel tln g vdd vss sg13g2_o21ai_1
xfb fb_b sln tln g vdd vss sg13g2_o21ai_1
xfa1 fa fa_b vdd vss sg13g2_inv_1
xfb1 fb fb_b vdd vss sg13g2_inv_1
* DAC enables for the decision block
xaa ampa sel tln g vdd vss sg13g2_and3_1
xab ampb sln tln g vdd vss sg13g2_and3_1

* comparator strobe: ck a delay gate later, after the top plates have opened
xd1 cstb ck vdd vss sg13g2_dlygate4sd1_1
* capture window: strobe high and phase gate still low
xcw capw g cstb vdd vss sg13g2_nor2b_1

* CMFB refresh phases, non-overlapping by the RC gap
xk1 ck1 ckn ckdn vdd vss sg13g2_nor2_1
xk2 ck2 ck ckd vdd vss sg13g2_nor2_1
xk3 ck1b ck1 vdd vss sg13g2_inv_1
xk4 ck2b ck2 vdd vss sg13g2_inv_1

* comparator input mux: msel from the sequencer, gated by the early edge so that both sides open
* in every gap, and their boost capacitors recharge each period. Gated by g the mux opened 0.4 ns
* into the evaluation at ss and moved the high trip point by +12 to +16 mV.
xm0 selv msel ge vdd vss sg13g2_and2_1
xm1 selo msel gen vdd vss sg13g2_nor2_1
.ends clockgen
