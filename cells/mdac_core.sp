* mdac_core: the 1.5-bit MDAC, op-amp with capacitor pairs A and B and their switches
* In amplify, v(outp) - v(outn) = G (vinp - vinn) - D (G - 1) Vref with G = 1 + Cs/Cf, about 2.
.include opamp.sp
.include bootswitch.sp

.subckt mdac_core vinp vinn refp refn vcmi vcmo outp outn
+  ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+  tb sb ib ib_b ob ob_b fb fb_b upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b
+  ck1 ck1b ck2 ck2b ibias vdd vss

* OP-AMP
* outp follows sip, so the p-side top plates go to sin
xop sip sin outp outn vcmo ibias ck1 ck1b ck2 ck2b vdd vss opamp

* PAIR A
* p side, Cs halves and Cf of 0.25 pF units
xc1ap tap b1ap cap_cmim w=12.9u l=12.9u
xc2ap tap b2ap cap_cmim w=12.9u l=12.9u
xcfap1 tap bfap cap_cmim w=12.9u l=12.9u
xcfap2 tap bfap cap_cmim w=12.9u l=12.9u

* top plates to VCMI, 1.2 kohm at ss where Vgs is 0.1 V over threshold
xmtap tap ta vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* top plates to the summing node, 0.82 kohm at ss in the loop
xmsap tap sa sin vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* Input sampling, one boost for 8 um of gates. The drawn gate wiring takes more of the boost
* than the gates do, so the boost capacitor is 237 fF for about 1 kohm at ss extracted.
xgiap vinp giap ia ia_b vdd vss bootgate cbw=10u cbl=16u
xmiap1 vinp giap b1ap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmiap2 vinp giap b2ap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmiapf vinp giap bfap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cs halves to the output, 0.55 kohm at ss
xgoap outp goap oa oa_b vdd vss bootgate cbw=10u cbl=16u
xmoap1 outp goap b1ap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoap2 outp goap b2ap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cf to the output, 0.4 kohm at ss puts its pole near 800 MHz
xgfap outp gfap fa fa_b vdd vss bootgate cbw=10u cbl=20u
xmfap outp gfap bfap vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* n side
xc1an tan b1an cap_cmim w=12.9u l=12.9u
xc2an tan b2an cap_cmim w=12.9u l=12.9u
xcfan1 tan bfan cap_cmim w=12.9u l=12.9u
xcfan2 tan bfan cap_cmim w=12.9u l=12.9u
xmtan tan ta vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmsan tan sa sip vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xgian vinn gian ia ia_b vdd vss bootgate cbw=10u cbl=16u
xmian1 vinn gian b1an vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmian2 vinn gian b2an vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmianf vinn gian bfan vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgoan outn goan oa oa_b vdd vss bootgate cbw=10u cbl=16u
xmoan1 outn goan b1an vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoan2 outn goan b2an vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgfan outn gfan fa fa_b vdd vss bootgate cbw=10u cbl=20u
xmfan outn gfan bfan vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* DAC, poles near 600 MHz at ss
xdpap1 b1ap upa1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnap1 b1ap dna1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpan1 b1an dna1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnan1 b1an upa1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpap2 b2ap upa2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnap2 b2ap dna2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpan2 b2an dna2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnan2 b2an upa2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* PAIR B
xc1bp tbp b1bp cap_cmim w=12.9u l=12.9u
xc2bp tbp b2bp cap_cmim w=12.9u l=12.9u
xcfbp1 tbp bfbp cap_cmim w=12.9u l=12.9u
xcfbp2 tbp bfbp cap_cmim w=12.9u l=12.9u

xmtbp tbp tb vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

xmsbp tbp sb sin vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

xgibp vinp gibp ib ib_b vdd vss bootgate cbw=10u cbl=16u
xmibp1 vinp gibp b1bp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmibp2 vinp gibp b2bp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmibpf vinp gibp bfbp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xgobp outp gobp ob ob_b vdd vss bootgate cbw=10u cbl=16u
xmobp1 outp gobp b1bp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmobp2 outp gobp b2bp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xgfbp outp gfbp fb fb_b vdd vss bootgate cbw=10u cbl=20u
xmfbp outp gfbp bfbp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

xc1bn tbn b1bn cap_cmim w=12.9u l=12.9u
xc2bn tbn b2bn cap_cmim w=12.9u l=12.9u
xcfbn1 tbn bfbn cap_cmim w=12.9u l=12.9u
xcfbn2 tbn bfbn cap_cmim w=12.9u l=12.9u

xmtbn tbn tb vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmsbn tbn sb sip vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

xgibn vinn gibn ib ib_b vdd vss bootgate cbw=10u cbl=16u
xmibn1 vinn gibn b1bn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmibn2 vinn gibn b2bn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmibnf vinn gibn bfbn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgobn outn gobn ob ob_b vdd vss bootgate cbw=10u cbl=16u
xmobn1 outn gobn b1bn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmobn2 outn gobn b2bn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgfbn outn gfbn fb fb_b vdd vss bootgate cbw=10u cbl=20u
xmfbn outn gfbn bfbn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

xdpbp1 b1bp upb1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbp1 b1bp dnb1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpbn1 b1bn dnb1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbn1 b1bn upb1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpbp2 b2bp upb2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbp2 b2bp dnb2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpbn2 b2bn dnb2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbn2 b2bn upb2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends mdac_core
