headroom: saturation margin of the op-amp devices in both amplify states, schematic only
* The margin reads device internals, which an extracted netlist renumbers, so this deck runs on
* the schematic only.

.param t0=200n t1=1500n t2=1600n t3=1700n t4=1800n t5=1900n
.param h={vdd} e=0.2n cmfb0=0.3

* SUPPLIES AND REFERENCES
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vrp vrps 0 0.85
rrp vrps refp 50
vrn vrns 0 0.35
rrn vrns refn 50
vip vips 0 0.85
vin vins 0 0.35
rip vips vinp 5k
rin vins vinn 5k

* DEVICE UNDER TEST AND ITS LOADS
.ic v(outp)=0.6 v(outn)=0.6 v(xdut.xop.cmfb)={cmfb0}
xdut vinp vinn refp refn refn vcmo outp outn
+ ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b 0 vdd upa2 upa2_b 0 vdd
+ tb sb 0 vdd ob ob_b fb fb_b upb1 upb1_b 0 vdd upb2 upb2_b 0 vdd
+ ck1 ck1b ck2 ck2b ibn vdd 0 mdac_core
xbias ibn vdd 0 bias
xlad refp refn thh thl vcmo 0 refladder
xch vinp vinn outp outn selv selo thh thl cclk qh qhb vh vdd 0 comparator
xcl vinp vinn outp outn selv selo thl thh cclk ql qlb vl vdd 0 comparator

* CONTROLS
* kit inverters fed the inverse level; dc = state A amplifying (for op and ac)
vta  nta  0 dc {h} pwl(0 {h} {t0+3n} {h} {t0+3n+e} 0 {t1} 0 {t1+e} {h} {t2+3n} {h} {t2+3n+e} 0 {t3}
+ 0 {t3+e} {h} {t4+3n} {h} {t4+3n+e} 0)
via  nia  0 dc {h} pwl(0 {h} {t0+3n} {h} {t0+3n+e} 0 {t1+0.5n} 0 {t1+0.5n+e} {h})
vsa  nsa  0 dc 0 pwl(0 {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h} {t3+3n} {h} {t3+3n+e}
+ 0 {t4+0.5n} 0 {t4+0.5n+e} {h})
vfa  nfa  0 dc 0 pwl(0 {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h} {t2+3n} {h} {t2+3n+e}
+ 0 {t3+0.5n} 0 {t3+0.5n+e} {h} {t3+3n} {h} {t3+3n+e} 0 {t4+0.5n} 0 {t4+0.5n+e} {h} {t4+3n} {h}
+ {t4+3n+e} 0)
voa  noa  0 dc {h} pwl(0 {h} {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0 {t3+0.5n+e} {h} {t4+3n} {h}
+ {t4+3n+e} 0)
vua  nua  0 dc 0 pwl(0 {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h} {t3+3n} {h} {t3+3n+e}
+ 0 {t4+0.5n} 0 {t4+0.5n+e} {h})
vtb  ntb  0 dc 0 pwl(0 0 {t0} 0 {t0+e} {h} {t1+3n} {h} {t1+3n+e} 0 {t2} 0 {t2+e} {h} {t3+3n} {h}
+ {t3+3n+e} 0 {t4} 0 {t4+e} {h})
vsb  nsb  0 dc {h} pwl(0 0 {t1+0.5n} 0 {t1+0.5n+e} {h} {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0
+ {t3+0.5n+e} {h} {t4+3n} {h} {t4+3n+e} 0)
vob  nob  0 dc 0 pwl(0 {h} 13n {h} {13n+e} 0 {t1+0.5n} 0 {t1+0.5n+e} {h} {t1+3n} {h} {t1+3n+e} 0
+ {t2+0.5n} 0 {t2+0.5n+e} {h} {t3+3n} {h} {t3+3n+e} 0 {t4+0.5n} 0 {t4+0.5n+e} {h})
vfb  nfb  0 dc 0 pwl(0 {h} 13n {h} {13n+e} 0 {t1+0.5n} 0 {t1+0.5n+e} {h} {t1+3n} {h} {t1+3n+e} 0
+ {t2+0.5n} 0 {t2+0.5n+e} {h} {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0 {t3+0.5n+e} {h} {t3+3n} {h}
+ {t3+3n+e} 0 {t4+0.5n} 0 {t4+0.5n+e} {h} {t4+3n} {h} {t4+3n+e} 0)
vub  nub  0 dc {h} pwl(0 {h} {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0 {t3+0.5n+e} {h} {t4+3n} {h}
+ {t4+3n+e} 0)
xita  ta     nta  vdd 0 sg13g2_inv_1
xiia  ia     nia  vdd 0 sg13g2_inv_1
xiiab ia_b   ia   vdd 0 sg13g2_inv_1
xisa  sa     nsa  vdd 0 sg13g2_inv_1
xifa  fa     nfa  vdd 0 sg13g2_inv_1
xifab fa_b   fa   vdd 0 sg13g2_inv_1
xioa  oa     noa  vdd 0 sg13g2_inv_1
xioab oa_b   oa   vdd 0 sg13g2_inv_1
xiua1 upa1   nua  vdd 0 sg13g2_inv_1
xiua1b upa1_b upa1 vdd 0 sg13g2_inv_1
xiua2 upa2   nua  vdd 0 sg13g2_inv_1
xiua2b upa2_b upa2 vdd 0 sg13g2_inv_1
xitb  tb     ntb  vdd 0 sg13g2_inv_1
xisb  sb     nsb  vdd 0 sg13g2_inv_1
xiob  ob     nob  vdd 0 sg13g2_inv_1
xiobb ob_b   ob   vdd 0 sg13g2_inv_1
xifb  fb     nfb  vdd 0 sg13g2_inv_1
xifbb fb_b   fb   vdd 0 sg13g2_inv_1
xiub1 upb1   nub  vdd 0 sg13g2_inv_1
xiub1b upb1_b upb1 vdd 0 sg13g2_inv_1
xiub2 upb2   nub  vdd 0 sg13g2_inv_1
xiub2b upb2_b upb2 vdd 0 sg13g2_inv_1

* COMPARATOR MUX AND CLOCK
* op-amp side selected except a 2.5 ns gap from 0.5 ns after each rising clock
* edge (its boost capacitors refresh there); VIN side off; strobe held in reset
vselo nselo 0 dc 0 pulse(0 {h} 0.5n {e} {e} 2.5n 100n)
vselv nselv 0 dc {h}
vcclk ncclk 0 dc {h}
xiso  selo   nselo vdd 0 sg13g2_inv_1
xisv  selv   nselv vdd 0 sg13g2_inv_1
xicc  cclk   ncclk vdd 0 sg13g2_inv_1

* CMFB REFRESH
* 10 MHz two-phase through 50 ohm and kit inverters; dc = ck1 phase (refresh
* capacitors across the outputs)
vck1 nck1s 0 dc 0 pulse({h} 0 1n 1n 1n 47n 100n)
vck2 nck2s 0 dc {h} pulse({h} 0 51n 1n 1n 47n 100n)
rck1 nck1s nck1 50
rck2 nck2s nck2 50
xick1  ck1  nck1 vdd 0 sg13g2_inv_1
xick1b ck1b ck1  vdd 0 sg13g2_inv_1
xick2  ck2  nck2 vdd 0 sg13g2_inv_1
xick2b ck2b ck2  vdd 0 sg13g2_inv_1

* DC-ONLY PATHS
* 1 MH (open at 1 kHz and above) in series with a resistor that is 1e15 ohm
* during the transient (the inductors alone stalled its time step) and 1 ohm for op and ac
* summing nodes: sip = X - vod/2, sin = Y + vod/2 (X, Y set from the transient)
lsp xdut.sip nsp_l 1meg
rsp nsp_l nsp 1e15
lsn xdut.sin nsn_l 1meg
rsn nsn_l nsn 1e15
esp nsp nxp outn outp 0.5
vxp nxp 0 dc 0.35
esn nsn nxn outp outn 0.5
vxn nxn 0 dc 0.35
* CMFB node: cmfb = Z + voc (cmfb up drives the output CM down)
lcm xdut.xop.cmfb ncm_l 1meg
rcm ncm_l ncm 1e15
ecm1 ncm ncm1 outp 0 0.5
ecm2 ncm1 nzc outn 0 0.5
vzc nzc 0 dc -0.2
* boosted gates of the switches that are on in one state or the other
lg1 xdut.gfap ng1_l 1meg
rg1 ng1_l ng1 1e15
vg1 ng1 0 dc 0
lg2 xdut.gfan ng2_l 1meg
rg2 ng2_l ng2 1e15
vg2 ng2 0 dc 0
lg3 xdut.gfbp ng3_l 1meg
rg3 ng3_l ng3 1e15
vg3 ng3 0 dc 0
lg4 xdut.gfbn ng4_l 1meg
rg4 ng4_l ng4 1e15
vg4 ng4 0 dc 0
lg5 xdut.goap ng5_l 1meg
rg5 ng5_l ng5 1e15
vg5 ng5 0 dc 0
lg6 xdut.goan ng6_l 1meg
rg6 ng6_l ng6 1e15
vg6 ng6 0 dc 0
lg7 xdut.gobp ng7_l 1meg
rg7 ng7_l ng7 1e15
vg7 ng7 0 dc 0
lg8 xdut.gobn ng8_l 1meg
rg8 ng8_l ng8 1e15
vg8 ng8 0 dc 0
* comparator mux gates (op-amp side) and the hold capacitors behind them
lg9 xch.xswop.g ng9_l 1meg
rg9 ng9_l ng9 1e15
vg9 ng9 0 dc 0
lg10 xch.xswon.g ng10_l 1meg
rg10 ng10_l ng10 1e15
vg10 ng10 0 dc 0
lg11 xcl.xswop.g ng11_l 1meg
rg11 ng11_l ng11 1e15
vg11 ng11 0 dc 0
lg12 xcl.xswon.g ng12_l 1meg
rg12 ng12_l ng12 1e15
vg12 ng12 0 dc 0

* rshunt: 1 Tohm from every node lets the transient's starting point solve the capacitor-only
* nodes; under 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save vsup outp outn xdut.sip xdut.sin xdut.xop.cmfb xdut.xop.vbcm
+ xdut.gfap xdut.gfan xdut.gfbp xdut.gfbn xdut.goap xdut.goan xdut.gobp xdut.gobn
+ xch.xswop.g xch.xswon.g xcl.xswop.g xcl.xswon.g
* a short run reads the CMFB reference level from the bias; the main run starts its CMFB node
* there (an op of the whole deck has no DC path to the capacitor-only nodes)
tran 1n 2n
let vb = v(xdut.xop.vbcm)[0]
set vbs = "$&vb"
alterparam cmfb0 = $&vb
reset
tran 1n 1900n 1500n
rusage time

* SNAPSHOTS 5 NS BEFORE A PHASE ENDS
* a = end of P3, b = end of P4
let hv = v(vsup)[0]
set hs = "$&hv"
let kk = vector(4)
let tk = vector(4)
let tk[0] = 1795n
let tk[1] = 1895n
let tk[2] = 1595n
let tk[3] = 1695n
let n = length(time)
let j = 0
while j < 4
  let i = 0
  while i < n
    if time[i] < tk[j]
      let kk[j] = i
    end
    let i = i + 1
  end
  let j = j + 1
end
let settle_mv = vector(2)
foreach s 1 2
  let k = kk[$s - 1]
  let kp = kk[$s + 1]
  let tmp = v(xdut.sip)[k]
  set sp_$s = "$&tmp"
  let tmp = v(xdut.sin)[k]
  set sn_$s = "$&tmp"
  let tmp = v(outp)[k] - v(outn)[k]
  set od_$s = "$&tmp"
  let tmp = (v(outp)[k] + v(outn)[k]) / 2
  set oc_$s = "$&tmp"
  let tmp = v(xdut.xop.cmfb)[k]
  set cm_$s = "$&tmp"
  let tmp = v(xdut.gfap)[k]
  set g1_$s = "$&tmp"
  let tmp = v(xdut.gfan)[k]
  set g2_$s = "$&tmp"
  let tmp = v(xdut.gfbp)[k]
  set g3_$s = "$&tmp"
  let tmp = v(xdut.gfbn)[k]
  set g4_$s = "$&tmp"
  let tmp = v(xdut.goap)[k]
  set g5_$s = "$&tmp"
  let tmp = v(xdut.goan)[k]
  set g6_$s = "$&tmp"
  let tmp = v(xdut.gobp)[k]
  set g7_$s = "$&tmp"
  let tmp = v(xdut.gobn)[k]
  set g8_$s = "$&tmp"
  let tmp = v(xch.xswop.g)[k]
  set g9_$s = "$&tmp"
  let tmp = v(xch.xswon.g)[k]
  set g10_$s = "$&tmp"
  let tmp = v(xcl.xswop.g)[k]
  set g11_$s = "$&tmp"
  let tmp = v(xcl.xswon.g)[k]
  set g12_$s = "$&tmp"
  * settled: the CMFB node (the slow loop) one cycle earlier and the residue 10 ns earlier. The
  * other levels are printed for reference: they follow what the pair sampled (VIN in P0, the
  * outputs later), and the residue is no fixed point (the stage doubles its error every cycle).
  let k10 = k
  while time[k10] > tk[$s - 1] - 10n
    let k10 = k10 - 1
  end
  let dv = vector(4)
  let dv[0] = abs(v(xdut.xop.cmfb)[k] - v(xdut.xop.cmfb)[kp])
  let dv[1] = abs(v(outp)[k] - v(outn)[k] - v(outp)[k10] + v(outn)[k10])
  let dv[2] = abs(v(outp)[k] + v(outn)[k] - v(outp)[kp] - v(outn)[kp]) / 2
  let dv[3] = abs(v(xdut.sip)[k] + v(xdut.sin)[k] - v(xdut.sip)[kp] - v(xdut.sin)[kp]) / 2
  let dmv = dv * 1000
  echo "state $s drift, mV (cmfb a cycle, residue 10 ns; output CM, summing CM a cycle): $&dmv"
  let settle_mv[$s - 1] = dmv[0]
  if dmv[1] > dmv[0]
    let settle_mv[$s - 1] = dmv[1]
  end
end
let drift_mv = vecmax(settle_mv)
echo "drift_mv = $&drift_mv"
* A loop that oscillates never settles and has no level to linearise around: it is linearised around
* the levels it should hold instead (summing nodes at VCMI, residue +0.5 V, CMFB at its refresh
* level), so that its margins show the instability. The boosted gates keep their last levels.
set nominal = 0
if drift_mv > 0.2
  echo "loop: the transient has not settled ($&drift_mv mV), linearised around the nominal levels"
  set nominal = 1
  foreach s 1 2
    set sp_$s = 0.35
    set sn_$s = 0.35
    set od_$s = 0.5
    set oc_$s = 0.6
    set cm_$s = $vbs
  end
end

alter rsp = 1
alter rsn = 1
alter rcm = 1
alter rg1 = 1
alter rg2 = 1
alter rg3 = 1
alter rg4 = 1
alter rg5 = 1
alter rg6 = 1
alter rg7 = 1
alter rg8 = 1
alter rg9 = 1
alter rg10 = 1
alter rg11 = 1
alter rg12 = 1
foreach s 1 2
  echo "---- state $s (1: pair A amplifying, 2: pair B amplifying)"
  if $s = 2
    set n_doc = doc_b_mv
    set n_dsum = dsum_b_mv
    set n_vdsat_margin = vdsat_margin_b_mv
    alter vta dc = 0
    alter vsa dc = $hs
    alter voa dc = 0
    alter vua dc = $hs
    alter vtb dc = $hs
    alter vsb dc = 0
    alter vob dc = $hs
    alter vub dc = 0
    set sp_t = $sp_2
    set sn_t = $sn_2
    set od_t = $od_2
    set oc_t = $oc_2
    set cm_t = $cm_2
    alter vg1 dc = $g1_2
    alter vg2 dc = $g2_2
    alter vg3 dc = $g3_2
    alter vg4 dc = $g4_2
    alter vg5 dc = $g5_2
    alter vg6 dc = $g6_2
    alter vg7 dc = $g7_2
    alter vg8 dc = $g8_2
    alter vg9 dc = $g9_2
    alter vg10 dc = $g10_2
    alter vg11 dc = $g11_2
    alter vg12 dc = $g12_2
  else
    set n_doc = doc_a_mv
    set n_dsum = dsum_a_mv
    set n_vdsat_margin = vdsat_margin_a_mv
    set sp_t = $sp_1
    set sn_t = $sn_1
    set od_t = $od_1
    set oc_t = $oc_1
    set cm_t = $cm_1
    alter vg1 dc = $g1_1
    alter vg2 dc = $g2_1
    alter vg3 dc = $g3_1
    alter vg4 dc = $g4_1
    alter vg5 dc = $g5_1
    alter vg6 dc = $g6_1
    alter vg7 dc = $g7_1
    alter vg8 dc = $g8_1
    alter vg9 dc = $g9_1
    alter vg10 dc = $g10_1
    alter vg11 dc = $g11_1
    alter vg12 dc = $g12_1
  end
  * servo targets: sip = X - vod/2, sin = Y + vod/2, cmfb = Z + voc
  let x = $sp_t + $od_t / 2
  let y = $sn_t - $od_t / 2
  let z = $cm_t - $oc_t
  alter vxp dc = $&x
  alter vxn dc = $&y
  alter vzc dc = $&z
  op
  let sp_o = v(xdut.sip)
  let sn_o = v(xdut.sin)
  let od_o = v(outp) - v(outn)
  let oc_o = (v(outp) + v(outn)) / 2
  let dsum_mv = ((sp_o + sn_o) / 2 - 0.35) * 1000
  let doc_mv = (oc_o - 0.6) * 1000
  * saturation margin |Vds| - |Vdsat| of the op-amp's signal-path devices
  let mg = vector(17)
  let mg[0] = abs(@n.xdut.xop.xm0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm0.nsg13_lv_pmos[vdss])
  let mg[1] = abs(@n.xdut.xop.xm1a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm1a.nsg13_lv_pmos[vdss])
  let mg[2] = abs(@n.xdut.xop.xm1b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm1b.nsg13_lv_pmos[vdss])
  let mg[3] = abs(@n.xdut.xop.xm3a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xm3a.nsg13_lv_nmos[vdss])
  let mg[4] = abs(@n.xdut.xop.xm3b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xm3b.nsg13_lv_nmos[vdss])
  let mg[5] = abs(@n.xdut.xop.xm4a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xm4a.nsg13_lv_nmos[vdss])
  let mg[6] = abs(@n.xdut.xop.xm4b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xm4b.nsg13_lv_nmos[vdss])
  let mg[7] = abs(@n.xdut.xop.xm5a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm5a.nsg13_lv_pmos[vdss])
  let mg[8] = abs(@n.xdut.xop.xm5b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm5b.nsg13_lv_pmos[vdss])
  let mg[9] = abs(@n.xdut.xop.xm6a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm6a.nsg13_lv_pmos[vdss])
  let mg[10] = abs(@n.xdut.xop.xm6b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm6b.nsg13_lv_pmos[vdss])
  let mg[11] = abs(@n.xdut.xop.xm7a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm7a.nsg13_lv_pmos[vdss])
  let mg[12] = abs(@n.xdut.xop.xm7b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xop.xm7b.nsg13_lv_pmos[vdss])
  let mg[13] = abs(@n.xdut.xop.xm8a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xm8a.nsg13_lv_nmos[vdss])
  let mg[14] = abs(@n.xdut.xop.xm8b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xm8b.nsg13_lv_nmos[vdss])
  let mg[15] = abs(@n.xdut.xop.xmcm.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xmcm.nsg13_lv_nmos[vdss])
  let mg[16] = abs(@n.xdut.xop.xmcc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xop.xmcc.nsg13_lv_nmos[vdss])
  let vdsat_margin_mv = vecmin(mg) * 1000
  set mg_$s = "$&vdsat_margin_mv"
  * order: m0 m1a m1b m3a m3b m4a m4b m5a m5b m6a m6b m7a m7b m8a m8b mcm mcc
  print mg
  echo "op: summing nodes $&sp_o $&sn_o, output diff $&od_o cm $&oc_o"
  echo "transient: summing nodes $sp_t $sn_t, output diff $od_t cm $oc_t"
  echo "$n_dsum = $&dsum_mv"
  echo "$n_doc = $&doc_mv"
  echo "$n_vdsat_margin = $&vdsat_margin_mv"
end
let pl = vector(2)
let pl[0] = $mg_1
let pl[1] = $mg_2
let vdsat_margin_mv = vecmin(pl)
echo "vdsat_margin_mv = $&vdsat_margin_mv"
.endc
.end
