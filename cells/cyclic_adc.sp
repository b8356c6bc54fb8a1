* cyclic_adc: the converter's analog blocks and gates, wired for the decks
* VCMI, the top-plate sampling level and op-amp input common mode, is REFN.
.subckt cyclic_adc vdd vss vinp vinn refp refn clk trk sel msel nfrc fh_n fm_n dh dm

* REFERENCE AND BIAS
xlad refp refn thh thl vcmo vss refladder
xbias ibn vdd vss bias

* PHASES
xcg clk trk sel msel
+ ta sa ia ia_b oa oa_b fa fa_b ampa
+ tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw selv selo ck1 ck1b ck2 ck2b vdd vss clockgen

* DECISION CAPTURE AND DAC SELECTS
xdec qh vh qlb vl capw nfrc fh_n fm_n ampa ampb dh dm
+ upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b vdd vss decision

* MDAC
xmdac vinp vinn refp refn refn vcmo outp outn
+ ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ tb sb ib ib_b ob ob_b fb fb_b upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b
+ ck1 ck1b ck2 ck2b ibn vdd vss mdac_core

* COMPARATORS
* hi at +Vref/4, lo at -Vref/4
xch vinp vinn outp outn selv selo thh thl cstb qh qhb vh vdd vss comparator
xcl vinp vinn outp outn selv selo thl thh cstb ql qlb vl vdd vss comparator

* WIRE LOADS
* about 40 um of metal between blocks, 4 fF each
xwo1 outp vss cap_cmim w=1.6u l=1.6u
xwo2 outn vss cap_cmim w=1.6u l=1.6u
xwi1 vinp vss cap_cmim w=1.6u l=1.6u
xwi2 vinn vss cap_cmim w=1.6u l=1.6u
xwc1 cstb vss cap_cmim w=1.6u l=1.6u
xwc2 selv vss cap_cmim w=1.6u l=1.6u
xwc3 selo vss cap_cmim w=1.6u l=1.6u
.ends cyclic_adc
