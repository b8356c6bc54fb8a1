* opamp: fully differential two-stage Miller op-amp with a switched-capacitor CMFB
.subckt opamp inp inn outp outn vcmo ibias ck1 ck1b ck2 ck2b vdd vss

* BIAS
* ibias diode: 10 uA from the bias block; every mirror at L = 0.5 um for ro
xmb0  ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 uA into the nmos reference diode vbn
xmb1  vbn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn0  vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nmos cascode bias: mn1 at the density of m4, long mn2 in triode sets the Vds of m3 and mcm
* (0.19 V at ss, 0.46 V at ff)
xmb2  vcn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1  vcn vcn nb1 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2  nb1 vcn vss vss sg13_lv_nmos w=0.5u l=1.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pmos cascode bias. The stage-1 loads and cascodes share Vsg(m7) between VDD and out1, about
* 0.5 V at ff and 105 C, so vcp is taken from a replica of m7 (r7) shifted down by an nmos Vgs:
* m5 keeps Vsd = Vsg5 - Vgs(mnd) plus the replica's offset, and m6 gets the rest, which follows
* Vsg(m7) over the corners. A fixed stack from VDD gave m6 all the corner spread and left m5 in
* triode at ff.
xmn3  vcp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* m7 replica: m7's size and fingers at 10 uA, an eighteenth of m7's density, so r7 sits above
* out1 and sets m5's share. Keep its fingers at m7's 4.5 um, because a single finger over
* about 10 um has a much higher |Vth| in this model and would not track m7.
xmr7  r7 r7 vdd vdd sg13_lv_pmos w=18u l=0.2u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
* level shift, weak inversion at 10 uA
xmnd  r7 r7 vcp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 uA into the CMFB reference diode vbcm at the density of mcm; separate from vbn so that the
* CMFB switch charge never reaches the main current sinks
xmb3  vbcm ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mcr holds mn4's Vds where mcc holds mcm's, so that the two match
xmcr  vbcm vcn r4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4  r4 vbcm vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STAGE 1
* tail: 40 uA (4 x mb0); Vsd about 0.24 V at ss with the inputs at 0.35 V
xm0   tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=4.08p ps=26u pd=26u
* input pair: 20 uA each in weak inversion (gm/Id about 21 at ss): crossover 32 MHz at ss, low Vsg
* for the tail, low 1/f; 8 um fingers, in four ABBA groups
xm1a  fa inp tail vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xm1b  fb inn tail vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
* fold sinks: 40 uA (4 x mn0), 20 from the pair and 20 through the cascode. The cascode current
* equals half the tail, so the slewing current into Cc is the same in both directions and stays
* 20 uA; less current here also means less noise from m3 and m6
xm3a  fa vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xm3b  fb vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* nmos cascodes: 20 uA
xm4a  o1a vcn fa vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u
xm4b  o1b vcn fb vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u
* pmos cascodes: 20 uA, wide for a low Vdsat (0.19 V at ff); 6 um fingers, four ABBA groups
xm5a  o1a vcp la vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xm5b  o1b vcp lb vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
* pmos loads: 20 uA each, all of it under CMFB control (gate pd); L = 0.3 um keeps the pd node
* small, whose pole sets the CMFB margin; 5.5 um fingers, mpd the same
xm6a  la pd vdd vdd sg13_lv_pmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
xm6b  lb pd vdd vdd sg13_lv_pmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
* CMFB mirror: mcm (gate cmfb) sinks 20 uA from the diode mpd, 1:1 into each m6. mcm is wide
* (weak inversion) and 4.05 x mn4 at the same L: with the injection dummies below, 16.2 um puts
* the extracted output CM between -9 mV at ss and +8 mV at ff
xmpd  pd pd vdd vdd sg13_lv_pmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
xmcc  pd vcn pdc vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcm  pdc cmfb vss vss sg13_lv_nmos w=16.2u l=1u ng=4 as=4.13p ad=4.13p ps=26.3u pd=26.3u

* STAGE 2
* pmos common source, 180 uA at tt: 18 um is narrow enough to raise Vsg at ff for the stage-1
* pmos stack (70 mV left on m5) and wide enough for 59 mV of Vsd - Vdsat at ss with the output
* at 0.85 V; 4.5 um fingers, ABBA about the replica
xm7a  outp o1a vdd vdd sg13_lv_pmos w=18u l=0.2u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
xm7b  outn o1b vdd vdd sg13_lv_pmos w=18u l=0.2u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
* nmos loads: 12 x mn0; Vds >= 0.35 V at the lowest output
xm8a  outp vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=5.44p ps=34.7u pd=34.7u
xm8b  outn vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=5.44p ps=34.7u pd=34.7u
* Miller compensation: 0.6 pF (20 um x 20 um); rppd 1 um x 8 um (about 2 kohm) moves the zero into
* the left half-plane near the output pole
xcca  o1a ca cap_cmim w=20u l=20u
xrza  ca outp vss rppd w=1u l=8u b=0
xccb  o1b cb cap_cmim w=20u l=20u
xrzb  cb outn vss rppd w=1u l=8u b=0

* SC CMFB
* sense caps 96 fF (8 um square), refresh caps 38 fF (5 um square): 0.15 pF per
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
* injection dummies, half the channel of the switches they face. The channel charge of s2pb/s2nb
* (ck1 falling) and s1pb/s1nb (ck2 falling) would stay on cmfb and sbp/sbn and grows with the
* overdrive from ss to ff, so without them the output CM rose by about 18 mV at ff against 8 at ss
xdcm  cmfb ck1b cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbp  sbp ck2b sbp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdbn  sbn ck2b sbn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
.ends opamp
