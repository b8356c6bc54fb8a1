* decision: one capture of each comparator decision, the test-mode force, and the DAC selects

* A comparator still undecided when the capture window closes leaves D = 0, never an old bit. The
* latched value both drives the DAC and goes to the sequencer (dh, dm).
.subckt decision qh vh qlb vl capw nfrc fh_n fm_n ampa ampb dh dm
+ upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b vdd vss

* CAPTURE
* valid decisions, blocked while forcing
xg0 hc_n qh vh nfrc vdd vss sg13g2_nand3_1
xg1 mc_n qlb vl nfrc vdd vss sg13g2_nand3_1
* or the forced value
xg2 hin hc_n fh_n vdd vss sg13g2_nand2_1
xg3 min mc_n fm_n vdd vss sg13g2_nand2_1
* transparent during capw
xl0 dh hin capw vdd vss sg13g2_dlhq_1
xl1 dm min capw vdd vss sg13g2_dlhq_1
xi0 dhn dh vdd vss sg13g2_inv_1
xi1 dmn dm vdd vss sg13g2_inv_1

* PAIR A DAC SELECTS
xa0 upa1_b ampa dmn vdd vss sg13g2_nand2_1
xa1 dna1_b ampa dm vdd vss sg13g2_nand2_1
xa2 upa2_b ampa dh vdd vss sg13g2_nand2_1
xa3 dna2_b ampa dhn vdd vss sg13g2_nand2_1
xa4 upa1 upa1_b vdd vss sg13g2_inv_1
xa5 dna1 dna1_b vdd vss sg13g2_inv_1
xa6 upa2 upa2_b vdd vss sg13g2_inv_1
xa7 dna2 dna2_b vdd vss sg13g2_inv_1

* PAIR B DAC SELECTS
xb0 upb1_b ampb dmn vdd vss sg13g2_nand2_1
xb1 dnb1_b ampb dm vdd vss sg13g2_nand2_1
xb2 upb2_b ampb dh vdd vss sg13g2_nand2_1
xb3 dnb2_b ampb dhn vdd vss sg13g2_nand2_1
xb4 upb1 upb1_b vdd vss sg13g2_inv_1
xb5 dnb1 dnb1_b vdd vss sg13g2_inv_1
xb6 upb2 upb2_b vdd vss sg13g2_inv_1
xb7 dnb2 dnb2_b vdd vss sg13g2_inv_1
.ends decision
