* clockgen: switch controls of the cyclic converter, every edge timed from the rising clock edge

* The sequencer's trk and sel change inside the gap, so no switch sees them change. Their
* clock-to-output delay must exceed the 0.15 ns clock-to-ge delay here and stay under the gap.
.subckt clockgen clk trk sel msel
+ ta sa ia ia_b oa oa_b fa fa_b ampa
+ tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw selv selo ck1 ck1b ck2 ck2b vdd vss

* CLOCK INPUT
xi0 ckn clk vdd vss sg13g2_inv_1
xi1 ck ckn vdd vss sg13g2_inv_4
xi2 tln trk vdd vss sg13g2_inv_1
xi3 sln sel vdd vss sg13g2_inv_1

* GAP
* 30 kohm into 100 fF, tau 3 ns, about 2.1 ns to the trip at tt
xr0 ck rcn vss rppd w=0.5u l=58u b=0
xc0 rcn vss cap_cmim w=8.2u l=8.2u
xi4 ckdn rcn vdd vss sg13g2_inv_1
xi5 ckd ckdn vdd vss sg13g2_inv_1
* ge low for the gap: opens the top plates first
xn0 ge ck ckdn vdd vss sg13g2_nand2_1
xi6 gen ge vdd vss sg13g2_inv_1
* g, 0.4 ns after ge at tt: every other switch
xd0 g ge vdd vss sg13g2_dlygate4sd1_1
xi7 gn g vdd vss sg13g2_inv_2

* DECODING
* top plates to VCMI
xt0 ta sel gen vdd vss sg13g2_nor2_2
xt1 tb sln gen vdd vss sg13g2_nor2_2
* top plates to the summing node
xs0 sa sln gn vdd vss sg13g2_nor2_2
xs1 sb sel gn vdd vss sg13g2_nor2_2
* input sampling
xia ia_b sln trk g vdd vss sg13g2_nand3_1
xib ib_b sel trk g vdd vss sg13g2_nand3_1
xia1 ia ia_b vdd vss sg13g2_inv_1
xib1 ib ib_b vdd vss sg13g2_inv_1
* Cs bottoms to the output
xx0 eq sel trk vdd vss sg13g2_xnor2_1
xx1 ne eq vdd vss sg13g2_inv_1
xoa oa_b eq g vdd vss sg13g2_nand2_1
xob ob_b ne g vdd vss sg13g2_nand2_1
xoa1 oa oa_b vdd vss sg13g2_inv_1
xob1 ob ob_b vdd vss sg13g2_inv_1
* Cf bottoms to the output
xfa fa_b sel tln g vdd vss sg13g2_o21ai_1
xfb fb_b sln tln g vdd vss sg13g2_o21ai_1
xfa1 fa fa_b vdd vss sg13g2_inv_1
xfb1 fb fb_b vdd vss sg13g2_inv_1
* DAC enables
xaa ampa sel tln g vdd vss sg13g2_and3_1
xab ampb sln tln g vdd vss sg13g2_and3_1

* COMPARATOR TIMING
* strobe after the top plates open
xd1 cstb ck vdd vss sg13g2_dlygate4sd1_1
* capture window
xcw capw g cstb vdd vss sg13g2_nor2b_1

* CMFB REFRESH
xk1 ck1 ckn ckdn vdd vss sg13g2_nor2_1
xk2 ck2 ck ckd vdd vss sg13g2_nor2_1
xk3 ck1b ck1 vdd vss sg13g2_inv_1
xk4 ck2b ck2 vdd vss sg13g2_inv_1

* COMPARATOR INPUT MUX
* Both sides open in every gap, so their boost capacitors recharge. The VIN side follows the early
* edge: gated by g it opened 0.4 ns into the evaluation at ss and moved the high trip by +12 mV.
* The op-amp side follows g: opening with the top plates, its kick reached the sampled charge.
xm0 selv msel ge vdd vss sg13g2_and2_1
xm1 selo msel gn vdd vss sg13g2_nor2_1
.ends clockgen
