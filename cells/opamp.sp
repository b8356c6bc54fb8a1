* opamp: fully differential two-stage Miller op-amp with a switched-capacitor CMFB.
*
* .subckt opamp inp inn outp outn vcmo ibias ck1 ck1b ck2 ck2b vdd vss
*   inp, inn    inputs (pmos pair, common mode about 0.35 V); outp follows inp (non-inverting)
*   outp, outn  outputs, common mode held at vcmo (0.6 V) by the SC CMFB, +-0.25 V per side
*   vcmo        output common-mode reference (refladder tap)
*   ibias       diode-connected pmos to vdd; the bias block sinks about 10 uA out of it
*   ck1..ck2b   CMFB refresh: non-overlapping phases and complements, free running
*
* Stage 1: pmos pair into an nmos folded cascode with pmos cascode loads: about 40 dB, the
*   input common mode at 0.35 V and out1 near VDD - Vsg(m7), so every device keeps about 0.2 V.
* Stage 2: pmos common source with nmos current-source loads, Miller capacitor plus nulling
*   resistor from each output back to its out1.
* CMFB: Senderowicz switched-capacitor sense (cs across the output on ck1, refreshed to
*   vcmo / vbcm on ck2) sets node cmfb; mcm (cascoded by mcc) turns it into current mirrored
*   (mpd -> m6) into the stage-1 pmos loads: output CM high -> cmfb high -> more load current ->
*   out1 up -> output down. At balance cmfb = vbcm (replica mn4/mcr, ratio trimmed over tt, ss,
*   ff), so the output CM sits at vcmo within about 3 mV at mid-scale (more at full swing).
* Currents at tt with 10 uA into ibias: bias 50 uA, stage 1 100 uA, CMFB mirror 20 uA,
*   stage 2 2 x 120 uA nominal (the loads sit at a higher Vds than their reference diode):
*   about 500 uA measured.
* Devices: 42 MOSFETs, 9 cap_cmim, 2 rppd.
.subckt opamp inp inn outp outn vcmo ibias ck1 ck1b ck2 ck2b vdd vss

* ---- bias: 10 uA reference mirrored from the ibias diode; L = 0.5 um on every mirror for ro
* reference diode (the pin): 4 um / 0.5 um, 2.5 uA/um: the tail copies it at a Vdsat that leaves
* 50 mV of margin in the 0.2 V between VDD and the pair's sources at ss
xmb0  ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 uA into the nmos reference diode (vbn)
xmb1  vbn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn0  vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 10 uA into the nmos cascode bias stack: mn1 at the density of m4, mn2 long sets V(nb1), the
* Vds of the fold sinks and of mcm: about 0.28 V (0.2 V left them at their Vdsat at ss)
xmb2  vcn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1  vcn vcn nb1 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2  nb1 vcn vss vss sg13_lv_nmos w=0.5u l=1.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 10 uA out of the pmos cascode bias stack: mp1 at the density of m5, mp2 long sets the Vsd of
* the stage-1 loads (about 0.2 V). The pmos side has only Vsg(m7), 0.40 V at ff to 0.6 V at ss,
* for m6 and m5 together: m6 is wide (Vdsat under 0.1 V) so that m5 keeps its share
xmn3  vcp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1  vcp vcp pb1 pb1 sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2  pb1 vcp vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 5 uA into the CMFB reference diode vbcm (the density of mcm: vbcm = nominal cmfb level);
* separate from vbn so that the CMFB switch charge never reaches the main current sinks
xmb3  vbcm ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascoded diode: mcr (gate vcn) holds mn4's Vds at the level mcc holds mcm's, so that the two
* match without channel-length modulation or DIBL between them
xmcr  vbcm vcn r4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4  r4 vbcm vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- stage 1
* tail: 40 uA (4 x ref), 16 um: Vsd about 0.2 V at ss with the inputs at 0.35 V
xm0   tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=33u pd=33u
* input pair: 20 uA each, 14 um / 0.3 um: weak-moderate inversion (gm about 0.35 mS, low Vsg
* for the tail's headroom), low 1/f
xm1a  fa inp tail vdd sg13_lv_pmos w=14u l=0.3u ng=2 as=4.76p ad=4.76p ps=28.7u pd=28.7u
xm1b  fb inn tail vdd sg13_lv_pmos w=14u l=0.3u ng=2 as=4.76p ad=4.76p ps=28.7u pd=28.7u
* fold sinks: 50 uA each (20 from the pair, 30 through the cascode), Vds about 0.2 V. The
* cascode branch carries 30 uA so that stage 1 can drive Cc with 30 uA in either direction: at
* 10 uA it slewed at 17 V/us a side and the 1 V step took 40 ns at ss
xm3a  fa vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xm3b  fb vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* nmos cascodes: 30 uA
xm4a  o1a vcn fa vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u
xm4b  o1b vcn fb vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u
* pmos cascodes: 30 uA
xm5a  o1a vcp la vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=24.7u pd=24.7u
xm5b  o1b vcp lb vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=24.7u pd=24.7u
* pmos loads: 30 uA each, all of it under CMFB control (gate pd): the output CM error is the
* stage-1 current imbalance over the mirror's transconductance, so the whole load is steered
xm6a  la pd vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.4u pd=21.4u
xm6b  lb pd vdd vdd sg13_lv_pmos w=18u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.4u pd=21.4u
* CMFB mirror: mcm (gate cmfb) sinks 20 uA from the diode mpd at nominal; 1:1.5 into each m6.
* mcm is wide (weak inversion, gm/Id about 25), 4.9 x mn4 at the same L: the stage-1 sinks run
* about 5 % under ratio at Vds 0.2 V, so this ratio puts cmfb = vbcm at balance (tt, ss, ff)
xmpd  pd pd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.04p ad=2.04p ps=14.7u pd=14.7u
xmcc  pd vcn pdc vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcm  pdc cmfb vss vss sg13_lv_nmos w=19.5u l=1u ng=4 as=5.44p ad=5.44p ps=33u pd=33u

* ---- stage 2: 120 uA per side; gm7 about 1.2 mS at ss puts the output pole near 2.5 x crossover
* pmos common source, L = 0.2 um: gain over ro, Cgs small enough for the out1 pole
xm7a  outp o1a vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 as=6.8p ad=6.8p ps=50u pd=50u
xm7b  outn o1b vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8 as=6.8p ad=6.8p ps=50u pd=50u
* nmos loads: 12 x mn0; Vds >= 0.35 V at the lowest output
xm8a  outp vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=4.08p ad=4.08p ps=32u pd=32u
xm8b  outn vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=4.08p ad=4.08p ps=32u pd=32u
* Miller compensation: 0.6 pF (20 um x 20 um) sets gm1/Cc for 40 MHz loop crossover at beta 0.45;
* rppd 1 um x 8 um (about 2 kohm) moves the zero into the left half-plane near the output pole
xcca  o1a ca cap_cmim w=20u l=20u
xrza  ca outp vss rppd w=1u l=8u b=0
xccb  o1b cb cap_cmim w=20u l=20u
xrzb  cb outn vss rppd w=1u l=8u b=0

* ---- SC CMFB: sense caps 96 fF (8 um square), refresh caps 38 fF (5 um square): 0.15 pF per
* output with the switch junctions. Mid-rail switches (vcmo, outputs) are transmission gates:
* they only refresh 38 fF in 50 ns, so even 50 kohm at ss settles them (tau 2 ns).
xccp  outp cmfb cap_cmim w=8u l=8u
xccn  outn cmfb cap_cmim w=8u l=8u
* cmfb to vss, 96 fF: lowers the sense divider (about 0.6 -> 0.45) and with it the CM loop's
* crossover (83 MHz at tt gave 50 deg of margin); the refresh still converges 20 % a cycle
xccg  cmfb vss cap_cmim w=8u l=8u
xcsp  sp sbp cap_cmim w=5u l=5u
xcsn  sn sbn cap_cmim w=5u l=5u
* ck2 (second half of each phase): refresh caps to vcmo / vbcm
xs1pn sp ck2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1pp sp ck2b vcmo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1nn sn ck2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1np sn ck2b vcmo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1pb sbp ck2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1nb sbn ck2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ck1 (first half): refresh caps across output and cmfb. Connecting them takes charge from each
* output in proportion to its distance from vcmo (10 mV differential kick at full swing), so it
* happens at the phase start, inside the slewing, never late in the settling window
xs2pn sp ck1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2pp sp ck1b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2nn sn ck1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2np sn ck1b outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2pb sbp ck1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2nb sbn ck1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends opamp
