* opamp: fully differential two-stage Miller op-amp with switched-capacitor CMFB
.subckt opamp inp inn outp outn vcmo ibias ck1 ck1b ck2 ck2b vdd vss

* BIAS
* 10 uA diode, every mirror at L = 0.5 um for output resistance
xmb0  ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vbn reference
xmb1  vbn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn0  vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nmos cascode bias, long mn2 in triode sets Vds of m3 and mcm
xmb2  vcn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1  vcn vcn nb1 vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2  nb1 vcn vss vss sg13_lv_nmos w=0.5u l=1.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos cascode bias. vcp follows a replica of m7 shifted down by an nmos Vgs, because a fixed
* stack from VDD gave m6 all the corner spread and left m5 in triode at ff.
xmn3  vcp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* m7 replica at 1/18 of its density. Keep m7's 4.5 um fingers: a single finger over about 10 um
* has a much higher |Vth| in this model and does not track m7.
xmr7  r7 r7 vdd vdd sg13_lv_pmos w=18u l=0.2u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
* level shift, weak inversion
xmnd  r7 r7 vcp vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 5 uA CMFB reference, apart from vbn to keep switch charge off the main sinks
xmb3  vbcm ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mcr matches mn4's Vds to mcm's
xmcr  vbcm vcn r4 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4  r4 vbcm vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STAGE 1
* tail 40 uA, Vsd 0.24 V at ss
xm0   tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=4.08p ps=26u pd=26u
* input pair in weak inversion for 32 MHz crossover at ss, ABBA groups
xm1a  fa inp tail vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xm1b  fb inn tail vdd sg13_lv_pmos w=64u l=0.3u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
* fold sinks 40 uA, equal slewing current both ways
xm3a  fa vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xm3b  fb vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u
* nmos cascodes
xm4a  o1a vcn fa vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u
xm4b  o1b vcn fb vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u
* pmos cascodes, wide for 0.19 V Vdsat at ff
xm5a  o1a vcp la vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xm5b  o1b vcp lb vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
* CMFB-controlled loads, short L keeps the pd pole high
xm6a  la pd vdd vdd sg13_lv_pmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
xm6b  lb pd vdd vdd sg13_lv_pmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
* CMFB mirror
xmpd  pd pd vdd vdd sg13_lv_pmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.1u pd=23.5u
xmcc  pd vcn pdc vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4.05 x mn4 centres the extracted output CM within +-9 mV over corners
xmcm  pdc cmfb vss vss sg13_lv_nmos w=16.2u l=1u ng=4 as=4.13p ad=4.13p ps=26.3u pd=26.3u

* STAGE 2
* 180 uA, narrow enough to leave m5 its headroom at ff
xm7a  outp o1a vdd vdd sg13_lv_pmos w=18u l=0.2u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
xm7b  outn o1b vdd vdd sg13_lv_pmos w=18u l=0.2u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u
* 12 x mn0, Vds >= 0.35 V at the lowest output
xm8a  outp vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=5.44p ps=34.7u pd=34.7u
xm8b  outn vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=5.44p ps=34.7u pd=34.7u

* MILLER COMPENSATION
* 0.6 pF
xcca  o1a ca cap_cmim w=20u l=20u
* about 2 kohm, zero into the left half-plane
xrza  ca outp vss rppd w=1u l=8u b=0
xccb  o1b cb cap_cmim w=20u l=20u
xrzb  cb outn vss rppd w=1u l=8u b=0

* SC CMFB
* sense, 96 fF
xccp  outp cmfb cap_cmim w=8u l=8u
xccn  outn cmfb cap_cmim w=8u l=8u
* divider to vss lowers the CM loop crossover
xccg  cmfb vss cap_cmim w=8u l=8u
* refresh, 38 fF
xcsp  sp sbp cap_cmim w=5u l=5u
xcsn  sn sbn cap_cmim w=5u l=5u

* refresh caps to vcmo and vbcm on ck2
xs1pn sp ck2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1pp sp ck2b vcmo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1nn sn ck2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1np sn ck2b vcmo vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1pb sbp ck2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1nb sbn ck2 vbcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Refresh caps across the outputs on ck1. Connecting them kicks each output by its distance from
* vcmo, so this happens at the phase start, inside the slewing, never late in settling.
xs2pn sp ck1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2pp sp ck1b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2nn sn ck1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2np sn ck1b outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2pb sbp ck1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2nb sbn ck1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Injection dummies, half the channel of the switches they face. Without them the channel charge
* left on cmfb raised the output CM by 18 mV at ff.
xdcm  cmfb ck1b cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbp  sbp ck2b sbp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xdbn  sbn ck2b sbn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
.ends opamp
