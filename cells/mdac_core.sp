* mdac_core: the 1.5-bit MDAC of the cyclic converter: op-amp, capacitor pairs A and B, switches.
*
* .subckt mdac_core vinp vinn refp refn vcmi vcmo outp outn
* +  ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
* +  tb sb ib ib_b ob ob_b fb fb_b upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b
* +  ck1 ck1b ck2 ck2b ibias vdd vss
*
* Each pair X (a, b), each side (p, n): Cs in two halves h1, h2 (0.25 pF each) and Cf (0.5 pF),
* all cap_cmim units of 12.9 um x 12.9 um (0.25 pF; Cf is two units) for ratio matching; top
* plates on node tX<side>.
*   tX   top plates to VCMI: plain nmos, active high (opens first)
*   sX   top plates to the op-amp summing inputs (p side -> inn, n side -> inp): plain nmos
*   iX   bottoms of h1, h2, Cf to VINP / VINN: one boost circuit per side drives three devices
*   oX   bottoms of h1, h2 to the output of their side: one boost circuit, two devices
*   fX   bottom of Cf to the output of its side: one boost circuit, one device
*   upX1..dnX2  DAC: each half bottom has a pmos to REFP and an nmos to REFN; "up" puts the
*        p-side half on REFP (pmos, gate upXk_b) and the n-side half on REFN (nmos, gate upXk);
*        "dn" the reverse.
* In amplify, v(outp) - v(outn) = G (vinp - vinn) - D (G - 1) Vref with G = 1 + Cs/Cf ~ 2.
* Boosted switches follow their driven side (a = VIN or the op-amp output), so their gate keeps
* Vgs ~ 0.95 V at ss over the whole 0.35-0.85 V range (bootswitch.sp). Plain nmos switches sit at
* VCMI = 0.35 V (Vgs 0.73 V at ss); DAC switches see REFP (pmos, Vsg 0.85 V) or REFN (nmos, Vgs
* 0.73 V): none is mid-rail.
* Devices: op-amp 42 MOSFETs; per pair 2 x 2 top-plate/summing nmos, 6 boost circuits x 8,
* 12 boosted devices, 8 DAC devices: 72; total 186 MOSFETs, 16 capacitor units, 12 boost
* capacitors, op-amp passives (9 cap_cmim, 2 rppd).
.include opamp.sp
.include bootswitch.sp

.subckt mdac_core vinp vinn refp refn vcmi vcmo outp outn
+  ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+  tb sb ib ib_b ob ob_b fb fb_b upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b
+  ck1 ck1b ck2 ck2b ibias vdd vss

* ---- op-amp: outp follows sip (the n-side summing node), so the p-side top plates go to sin
xop sip sin outp outn vcmo ibias ck1 ck1b ck2 ck2b vdd vss opamp

* ==== pair A ====
* -- p side: top plates tap
xc1ap tap b1ap cap_cmim w=12.9u l=12.9u
xc2ap tap b2ap cap_cmim w=12.9u l=12.9u
xcfap1 tap bfap cap_cmim w=12.9u l=12.9u
xcfap2 tap bfap cap_cmim w=12.9u l=12.9u
* top plates to VCMI: 8 um: at ss, -40 C, Vgs 0.7 V is only about 0.1 V over threshold (body
* effect): 2 um measured 4.7 kohm at 0.4 V, 8 um about 1.2 kohm; one finger, nothing to match
xmtap tap ta vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* top plates to the summing node, in the loop: 8 um in one finger for 0.82 kohm at ss (6 um
* measured 1.09 kohm)
xmsap tap sa sin vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* input sampling: one boost for 8 um of gates, 2 um per 0.25 pF. The drawn wiring of a boosted
* gate (15 to 25 fF) takes more of the boost than the gates do, so the switches are wide and cb
* is 10 um x 16 um (237 fF): about 1 kohm at ss on the extracted core
xgiap vinp giap ia ia_b vdd vss bootgate cbw=10u cbl=16u
xmiap1 vinp giap b1ap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmiap2 vinp giap b2ap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmiapf vinp giap bfap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cs halves to the output (hold and residue sampling): 4 um each, about 0.55 kohm at ss
xgoap outp goap oa oa_b vdd vss bootgate cbw=10u cbl=16u
xmoap1 outp goap b1ap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoap2 outp goap b2ap vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cf to the output: in the loop; 8 um in one finger, about 0.4 kohm at ss: pole with 0.5 pF near
* 800 MHz; cb 10 um x 20 um (296 fF)
xgfap outp gfap fa fa_b vdd vss bootgate cbw=10u cbl=20u
xmfap outp gfap bfap vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* -- n side: top plates tan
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
* -- DAC: in the loop with each 0.25 pF half: pmos to REFP 6 um (about 1 kohm at ss), nmos to
* REFN 8 um (about 1.2 kohm at ss; Vgs 0.73 V is close to threshold at -40 C): poles near 600 MHz.
* One finger each: the extraction simulates every finger as a device
xdpap1 b1ap upa1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnap1 b1ap dna1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpan1 b1an dna1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnan1 b1an upa1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpap2 b2ap upa2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnap2 b2ap dna2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpan2 b2an dna2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnan2 b2an upa2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ==== pair B ====
* -- p side: top plates tbp
xc1bp tbp b1bp cap_cmim w=12.9u l=12.9u
xc2bp tbp b2bp cap_cmim w=12.9u l=12.9u
xcfbp1 tbp bfbp cap_cmim w=12.9u l=12.9u
xcfbp2 tbp bfbp cap_cmim w=12.9u l=12.9u
* top plates to VCMI: 8 um: at ss, -40 C, Vgs 0.7 V is only about 0.1 V over threshold (body
* effect): 2 um measured 4.7 kohm at 0.4 V, 8 um about 1.2 kohm; one finger, nothing to match
xmtbp tbp tb vcmi vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* top plates to the summing node, in the loop: 8 um in one finger for 0.82 kohm at ss (6 um
* measured 1.09 kohm)
xmsbp tbp sb sin vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* input sampling: one boost for 8 um of gates, 2 um per 0.25 pF. The drawn wiring of a boosted
* gate (15 to 25 fF) takes more of the boost than the gates do, so the switches are wide and cb
* is 10 um x 16 um (237 fF): about 1 kohm at ss on the extracted core
xgibp vinp gibp ib ib_b vdd vss bootgate cbw=10u cbl=16u
xmibp1 vinp gibp b1bp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmibp2 vinp gibp b2bp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmibpf vinp gibp bfbp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cs halves to the output (hold and residue sampling): 4 um each, about 0.55 kohm at ss
xgobp outp gobp ob ob_b vdd vss bootgate cbw=10u cbl=16u
xmobp1 outp gobp b1bp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmobp2 outp gobp b2bp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cf to the output: in the loop; 8 um in one finger, about 0.4 kohm at ss: pole with 0.5 pF near
* 800 MHz; cb 10 um x 20 um (296 fF)
xgfbp outp gfbp fb fb_b vdd vss bootgate cbw=10u cbl=20u
xmfbp outp gfbp bfbp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* -- n side: top plates tbn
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
* -- DAC: in the loop with each 0.25 pF half: pmos to REFP 6 um (about 1 kohm at ss), nmos to
* REFN 8 um (about 1.2 kohm at ss; Vgs 0.73 V is close to threshold at -40 C): poles near 600 MHz.
* One finger each: the extraction simulates every finger as a device
xdpbp1 b1bp upb1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbp1 b1bp dnb1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpbn1 b1bn dnb1_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbn1 b1bn upb1 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpbp2 b2bp upb2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbp2 b2bp dnb2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xdpbn2 b2bn dnb2_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xdnbn2 b2bn upb2 refn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends mdac_core
