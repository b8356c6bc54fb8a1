* bias: constant-gm (beta multiplier) reference of about 10 uA, with a start-up that turns off.
*
*   ibn  output: nmos mirror drain, sinks about 10 uA out of the op-amp's diode-connected pmos
*   vdd vss
*
* Core: m1 (diode) and m2 (K = 4 times m1, source on rs) carry equal currents set by the pmos
* mirror m3/m4, so Vgs1 = Vgs2 + I rs. In square law I = 2 / (un Cox (W/L)1 rs^2) (1 - 1/sqrt(K))^2
* and gm1 = 2 (1 - 1/sqrt K) / rs = 1 / rs: gm is set by a resistor and does not follow the corner.
* Iref is the current of m1/m4; the output m5 copies m1 1:1.
*
* Start-up: while the core sits in its zero-current state (vbn = 0, vbp near vdd) the detector
* (ms2 pmos from vbp, ms3 nmos, both gated by vbn) puts nx high and ms1 pulls vbp down and vbn up.
* Once vbn reaches its operating level ms3 holds nx near vss and ms1 is off. What is left is ms2
* at Vsg = vbp - vbn (0.2 V at tt, 0.35 V at ff) with its well on vdd: pA at tt, 9 nA at ff.
* rleg carries the leg current, so a bench reads it from the voltage across it.
* Corners (startup bench): Iref 10.3 uA tt, 6.5 uA ss, 16.3 uA ff; gm is what stays constant.
* Devices: 8 MOSFETs, 2 rppd/rhigh, 2 cap_cmim. Wire loads: vbp and vbn stay inside the cell; the
* ibn route to the op-amp takes its load at the top level.

.subckt bias ibn vdd vss
* ---- core ----
* pmos mirror: L = 1 um for output resistance (Iref against vdd); W = 6 um keeps Vsg3 low so that
* m2 keeps Vds = vbp - I rs of 0.4 V at ss, 1.08 V
xm3  vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
xm4  vbn vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* m1: diode, W/L = 1.5: Vgs1 = 0.45 V at 10 uA, high enough that ms2 stays off; m2: K = 4 x m1
xm1  vbn vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm2  vbp vbn nrs vss sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* rs: gm1 = 1 / rs (about 12 kohm: 46 squares of rppd, tc1 +170 ppm/K), sets Iref = 10 uA at tt
xrs  nrs vss vss rppd w=1u l=46u b=0
* output: a copy of m1, drain to the op-amp's ibias pin
xm5  ibn vbn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* bias-node decoupling: holds vbp to vdd and vbn to vss against supply steps and ripple
xcbp vbp vdd cap_cmim w=7u l=7u
xcbn vbn vss cap_cmim w=7u l=7u

* ---- start-up ----
* ms1: injects from vbp into vbn while nx is high
xms1 vbp nx vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* detector: ms2 has its source on vbp (through rleg), its gate on vbn and its n-well on vdd. In the
* zero state vbp is near vdd and vbn at 0: Vsg = 1 V, nx rises, and ms2's own current through m3
* starts the mirror as well. Running, Vsg = vbp - vbn = vdd - Vsg3 - Vgs1 (about 0.1 V at tt) with
* the well reverse-biased: ms2 is in weak inversion and the leg carries a few nA.
xrleg vbp nleg vss rhigh w=0.5u l=5u b=0
xms2 nx vbn nleg vdd sg13_lv_pmos w=0.15u l=5u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
* ms3: strong against ms2, holds nx within mV of vss once vbn is up
xms3 nx vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
