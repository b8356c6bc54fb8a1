* cyclic_adc: the whole converter's analog side and gates, wired. Included by decks, never listed
* as a cell: signoff lists the leaf cells (mdac_core, comparator, refladder, bias, clockgen,
* decision) and supplies them.
*
* Pins: supply, input and reference pins; the bench clock; the sequencer's levels (driven by its
* bridges, into kit standard-cell inputs of clockgen and decision) and the captured decision
* (dh: input above +Vref/4, dm: below -Vref/4) that the sequencer reads.
* VCMI, the top-plate sampling level and op-amp input common mode, is REFN (0.35 V).
*
.subckt cyclic_adc vdd vss vinp vinn refp refn clk trk sel msel nfrc fh_n fm_n dh dm

* reference ladder: comparator thresholds +-Vref/4 and the output common mode VCMO
xlad refp refn thh thl vcmo vss refladder

* bias: beta multiplier, about 10 uA into the op-amp's bias diode
xbias ibn vdd vss bias

* phase edges
xcg clk trk sel msel
+ ta sa ia ia_b oa oa_b fa fa_b ampa
+ tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw selv selo ck1 ck1b ck2 ck2b vdd vss clockgen

* decision capture and DAC selects
xdec qh vh qlb vl capw nfrc fh_n fm_n ampa ampb dh dm
+ upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b vdd vss decision

* MDAC: op-amp, capacitor pairs A and B, switches
xmdac vinp vinn refp refn refn vcmo outp outn
+ ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ tb sb ib ib_b ob ob_b fb fb_b upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b
+ ck1 ck1b ck2 ck2b ibn vdd vss mdac_core

* comparators at +Vref/4 (hi) and -Vref/4 (lo), inputs on VIN (selv) or the op-amp output (selo)
xch vinp vinn outp outn selv selo thh thl cstb qh qhb vh vdd vss comparator
xcl vinp vinn outp outn selv selo thl thh cstb ql qlb vl vdd vss comparator

* estimated wire loads of the nets that run between blocks (about 40 um of metal each, 0.1 fF/um
* with its neighbours: 4 fF; a 1.6 um square of cap_cmim is about 4 fF)
xwo1 outp vss cap_cmim w=1.6u l=1.6u
xwo2 outn vss cap_cmim w=1.6u l=1.6u
xwi1 vinp vss cap_cmim w=1.6u l=1.6u
xwi2 vinn vss cap_cmim w=1.6u l=1.6u
xwc1 cstb vss cap_cmim w=1.6u l=1.6u
xwc2 selv vss cap_cmim w=1.6u l=1.6u
xwc3 selo vss cap_cmim w=1.6u l=1.6u
.ends cyclic_adc
