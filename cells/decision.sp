* decision: captures each comparator decision once, forces the first decision in test mode, and
* drives the DAC switches of the amplifying pair (design-review R10).
*
* The comparators are StrongARMs without an SR latch: in reset q = qb = valid = 0. A kit gate
* latch per decision bit is transparent during the capture window capw (from the strobe until the
* amplifying pair's DAC switches close) and holds afterwards. Its input is the comparator's
* decision only once that comparator is valid, so a comparator still undecided when the window
* closes leaves D = 0, never an old bit. The latched value is both what drives the DAC and what the
* sequencer records (dh, dm).
*   h  = input above +Vref/4 (high comparator q, valid)      or the forced +1
*   m  = input below -Vref/4 (low comparator qb, valid)      or the forced -1
*   nfrc = 0 blocks both comparators (a forced 0 is neither h nor m)
* DAC selects of pair X (amp = ampX from clockgen):
*   up1 = amp & !m   dn1 = amp & m   up2 = amp & h   dn2 = amp & !h
*   (D=+1: up1 up2; D=0: up1 dn2; D=-1: dn1 dn2; the impossible h & m gives dn1 up2, a zero)
* Each select comes with its complement: the REFP switches are pmos (gate = _b), the REFN nmos.
* All gates are kit standard cells at transistor level.
*
.subckt decision qh vh qlb vl capw nfrc fh_n fm_n ampa ampb dh dm
+ upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b vdd vss

* comparator decisions, gated by valid and by the force enable
xg0 hc_n qh vh nfrc vdd vss sg13g2_nand3_1
xg1 mc_n qlb vl nfrc vdd vss sg13g2_nand3_1
* or the forced value: h = !(hc_n & fh_n)
xg2 hin hc_n fh_n vdd vss sg13g2_nand2_1
xg3 min mc_n fm_n vdd vss sg13g2_nand2_1
* capture latches, transparent during capw
xl0 dh hin capw vdd vss sg13g2_dlhq_1
xl1 dm min capw vdd vss sg13g2_dlhq_1
xi0 dhn dh vdd vss sg13g2_inv_1
xi1 dmn dm vdd vss sg13g2_inv_1

* pair A DAC selects (nand gives the pmos gate, an inverter the nmos gate)
xa0 upa1_b ampa dmn vdd vss sg13g2_nand2_1
xa1 dna1_b ampa dm vdd vss sg13g2_nand2_1
xa2 upa2_b ampa dh vdd vss sg13g2_nand2_1
xa3 dna2_b ampa dhn vdd vss sg13g2_nand2_1
xa4 upa1 upa1_b vdd vss sg13g2_inv_1
xa5 dna1 dna1_b vdd vss sg13g2_inv_1
xa6 upa2 upa2_b vdd vss sg13g2_inv_1
xa7 dna2 dna2_b vdd vss sg13g2_inv_1
* pair B
xb0 upb1_b ampb dmn vdd vss sg13g2_nand2_1
xb1 dnb1_b ampb dm vdd vss sg13g2_nand2_1
xb2 upb2_b ampb dh vdd vss sg13g2_nand2_1
xb3 dnb2_b ampb dhn vdd vss sg13g2_nand2_1
xb4 upb1 upb1_b vdd vss sg13g2_inv_1
xb5 dnb1 dnb1_b vdd vss sg13g2_inv_1
xb6 upb2 upb2_b vdd vss sg13g2_inv_1
xb7 dnb2 dnb2_b vdd vss sg13g2_inv_1
.ends decision
