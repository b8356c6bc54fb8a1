* bias: constant-gm (beta multiplier) reference, about 10 uA, with a start-up that turns off

.subckt bias ibn vdd vss

* CORE
* pmos mirror, L = 1 um against vdd, low Vsg leaves m2 0.4 V at ss
xm3  vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xm4  vbn vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* diode, Vgs 0.45 V keeps ms2 off
xm1  vbn vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* K = 4
xm2  vbp vbn nrs vss sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* gm1 = 1/rs, about 12 kohm for 10 uA at tt
xrs  nrs vss vss rppd w=1u l=46u b=0
* output, copy of m1
xm5  ibn vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* decoupling against supply steps
xcbp vbp vdd cap_cmim w=7u l=7u
xcbn vbn vss cap_cmim w=7u l=7u

* START-UP
* injects into vbn while nx is high
xms1 vbp nx vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Detector. In the zero state its Vsg is about VDD and nx rises. Running, Vsg = vbp - vbn with the
* well on vdd, so the leg carries a few nA; the benches read that current across rleg.
xrleg vbp nleg vss rhigh w=0.5u l=5u b=0
xms2 nx vbn nleg vdd sg13_lv_pmos w=0.15u l=5u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
* strong against ms2
xms3 nx vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
