loop: MDAC differential and CMFB loop gain in both amplify states, loaded by both comparators
* Summing nodes, CMFB sense and boosted gates touch only capacitors, so the loop is linearised
* around the levels a transient of the clocked core reached. Forcing the summing nodes grounds the
* far end of Cf for AC, which makes the printed margin slightly pessimistic.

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

* AC FORCING
* 1 F when in use, 1 aF otherwise
cfsp xdut.sip fsp 1e-18
cfsn xdut.sin fsn 1e-18
vfsp fsp 0 dc 0 ac 0.5
vfsn fsn 0 dc 0 ac 0.5 180
cfop outp fop 1e-18
cfon outn fon 1e-18
vfop fop 0 dc 0 ac 0.5
vfon fon 0 dc 0 ac 0.5 180
cfcm xdut.xop.cmfb fcm 1e-18
vfcm fcm 0 dc 0 ac 1
cfcp outp fcp 1e-18
cfcn outn fcp 1e-18
vfcp fcp 0 dc 0 ac 1

* noise analysis input: a source of its own (the output noise is what is used)
vnz nz 0 dc 0 ac 1
rnz nz 0 1k

* rshunt: 1 Tohm from every node lets the transient's starting point solve the capacitor-only
* nodes; under 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save vsup outp outn xdut.sip xdut.sin xdut.xop.cmfb xdut.xop.vbcm
+ xdut.gfap xdut.gfan xdut.gfbp xdut.gfbn xdut.goap xdut.goan xdut.gobp xdut.gobn
+ xch.xswop.g xch.xswon.g xcl.xswop.g xcl.xswon.g

* OSCILLATION CHECK
* Pair B's capacitors close the loop at unity feedback from 200 ns, and a stable loop has settled
* between the CMFB clock edges 15 ns later. An oscillating loop is linearised at once, because the
* main run would take it hours of small steps; for the same reason this run's op fallback (a
* pseudo-transient, 10 us by default) is cut to 300 ns.
optran 1 1 1 10n 300n 0
tran 1n 300n
let vb = v(xdut.xop.vbcm)[0]
set vbs = "$&vb"
let hv = v(vsup)[0]
set hs = "$&hv"
let vd = v(outp) - v(outn)
let tend = time[length(time) - 1]
let odpp = 1
if tend > 299n
  meas tran odpp pp vd from=265n to=295n
end
echo "unity feedback: output differential over 265-295 ns $&odpp V peak to peak"
set osc = 0
if odpp > 0.02
  echo "loop: the loop oscillates in unity feedback"
  set osc = 1
end

* MAIN RUN
* A short run reads the CMFB reference level from the bias, and the main run starts its CMFB node
* there (an op of the whole deck has no DC path to the capacitor-only nodes).
if $osc = 0
  optran 1 1 1 100n 10u 0
  reset
  tran 1n 2n
  let vb = v(xdut.xop.vbcm)[0]
  set vbs = "$&vb"
  alterparam cmfb0 = $&vb
  reset
  tran 1n 1900n 1500n
  rusage time
  let tend = time[length(time) - 1]
  if tend < 1899n
    echo "loop: the transient stopped at $&tend s"
    set osc = 1
  end
end

if $osc = 1
  let drift_mv = 1e3
else

  * SNAPSHOTS 5 NS BEFORE A PHASE ENDS
  * a = end of P3, b = end of P4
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
end

* A loop that oscillates never settles and has no level to linearise around: it is linearised around
* the levels it should hold instead (summing nodes at VCMI, residue +0.5 V, the CMFB node where a
* first op puts the output CM at VCMO), so that its margins show the instability. Boosted gates: on
* at their side's level plus 0.8 VDD, off at 0.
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
  let onp = 0.85 + 0.8 * $hs
  let onn = 0.35 + 0.8 * $hs
  set onp = "$&onp"
  set onn = "$&onn"
  foreach s 1 2
    set g1_$s = $onp
    set g2_$s = $onn
    set g3_$s = $onp
    set g4_$s = $onn
    set g9_$s = $onp
    set g10_$s = $onn
    set g11_$s = $onp
    set g12_$s = $onn
  end
  set g5_1 = 0
  set g6_1 = 0
  set g7_1 = $onp
  set g8_1 = $onn
  set g5_2 = $onp
  set g6_2 = $onn
  set g7_2 = 0
  set g8_2 = 0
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
    set n_beta_ph = beta_ph_b_deg
    set n_cmfb_fc = cmfb_fc_b_mhz
    set n_cmfb_pm = cmfb_pm_b_deg
    set n_dlin = dlin_b_mv
    set n_doc = doc_b_mv
    set n_dsum = dsum_b_mv
    set n_fc = fc_b_mhz
    set n_loop_gain = loop_gain_b_db
    set n_gain = gain_b_db
    set n_mdac_pm = mdac_pm_b_deg
    set n_ugf = ugf_b_mhz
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
    set n_beta_ph = beta_ph_a_deg
    set n_cmfb_fc = cmfb_fc_a_mhz
    set n_cmfb_pm = cmfb_pm_a_deg
    set n_dlin = dlin_a_mv
    set n_doc = doc_a_mv
    set n_dsum = dsum_a_mv
    set n_fc = fc_a_mhz
    set n_loop_gain = loop_gain_a_db
    set n_gain = gain_a_db
    set n_mdac_pm = mdac_pm_a_deg
    set n_ugf = ugf_a_mhz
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
  if $nominal = 1
    * the servo leaves the output CM off by the CMFB node's distance from its refresh level
    op
    let cmn = v(xdut.xop.cmfb)
    set cm_t = "$&cmn"
    let z = $cm_t - $oc_t
    alter vzc dc = $&z
  end
  op
  let sp_o = v(xdut.sip)
  let sn_o = v(xdut.sin)
  let od_o = v(outp) - v(outn)
  let oc_o = (v(outp) + v(outn)) / 2
  let dsum_mv = ((sp_o + sn_o) / 2 - 0.35) * 1000
  let doc_mv = (oc_o - 0.6) * 1000
  let dl = vector(4)
  let dl[0] = abs(sp_o - $sp_t)
  let dl[1] = abs(sn_o - $sn_t)
  let dl[2] = abs(od_o - $od_t)
  let dl[3] = abs(oc_o - $oc_t)
  let dlin_mv = vecmax(dl) * 1000
  echo "op: summing nodes $&sp_o $&sn_o, output diff $&od_o cm $&oc_o"
  echo "transient: summing nodes $sp_t $sn_t, output diff $od_t cm $oc_t"
  echo "$n_dsum = $&dsum_mv"
  echo "$n_doc = $&doc_mv"
  echo "$n_dlin = $&dlin_mv"
  let bad = 0
  if abs(dsum_mv) > 10
    echo "loop: summing-node CM $&dsum_mv mV from VCMI"
    let bad = 1
  end
  if abs(doc_mv) > 10
    echo "loop: output CM $&doc_mv mV from VCMO"
    let bad = 1
  end
  if (dlin_mv > 10) and ($nominal = 0)
    echo "loop: linearised point $&dlin_mv mV from the transient's"
    let bad = 1
  end
  if bad > 0
    echo "loop: operating point off, no phase margin"
    quit 1
  end

  * DIFFERENTIAL
  * A with the summing nodes forced, beta with the outputs forced
  alter cfsp = 1
  alter cfsn = 1
  ac dec 20 1k 3g
  let av = (v(outp) - v(outn)) / (v(xdut.sip) - v(xdut.sin))
  set pav = $curplot
  alter cfsp = 1e-18
  alter cfsn = 1e-18
  alter cfop = 1
  alter cfon = 1
  ac dec 20 1k 3g
  let bv = (v(xdut.sip) - v(xdut.sin)) / (v(outp) - v(outn))
  set pbv = $curplot
  alter cfop = 1e-18
  alter cfon = 1e-18

  * CMFB
  * A_cm with cmfb forced, k with the output CM forced
  alter cfcm = 1
  ac dec 20 1k 3g
  let acm = ((v(outp) + v(outn)) / 2) / v(xdut.xop.cmfb)
  set pacm = $curplot
  alter cfcm = 1e-18
  alter cfcp = 1
  alter cfcn = 1
  ac dec 20 1k 3g
  let kcm = v(xdut.xop.cmfb) / ((v(outp) + v(outn)) / 2)
  alter cfcp = 1e-18
  alter cfcn = 1e-18
  let f = real(frequency)
  let ld = -{$pav}.av * {$pbv}.bv
  let lc = -{$pacm}.acm * kcm
  let ldm = abs(ld)
  let lcm = abs(lc)
  let ldp = cph(ld) * 180 / pi
  let lcp = cph(lc) * 180 / pi
  * loop gain for the datasheet's Bode plot
  if $s = 1
    wrdata loop_bode_a.txt ldm ldp lcm lcp
  else
    wrdata loop_bode_b.txt ldm ldp lcm lcp
  end
  * the network's own phase: that of -beta (0 deg at low frequency)
  let bp = cph(-{$pbv}.bv) * 180 / pi
  let am = abs({$pav}.av)
  * crossovers: first point below unity, interpolated in log f
  let nf = length(f)
  let fc = 0
  let pm = 0
  let bph = 0
  let ugf = 0
  let fcc = 0
  let pmc = 0
  let j = 1
  while j < nf
    if (fc = 0) and (ldm[j] < 1) and (ldm[j-1] >= 1)
      let w = ln(ldm[j-1]) / (ln(ldm[j-1]) - ln(ldm[j]))
      let fc = exp(ln(f[j-1]) + w * (ln(f[j]) - ln(f[j-1])))
      let pm = 180 + ldp[j-1] + w * (ldp[j] - ldp[j-1])
      let bph = bp[j-1] + w * (bp[j] - bp[j-1])
    end
    if (ugf = 0) and (am[j] < 1) and (am[j-1] >= 1)
      let w = ln(am[j-1]) / (ln(am[j-1]) - ln(am[j]))
      let ugf = exp(ln(f[j-1]) + w * (ln(f[j]) - ln(f[j-1])))
    end
    if (fcc = 0) and (lcm[j] < 1) and (lcm[j-1] >= 1)
      let w = ln(lcm[j-1]) / (ln(lcm[j-1]) - ln(lcm[j]))
      let fcc = exp(ln(f[j-1]) + w * (ln(f[j]) - ln(f[j-1])))
      let pmc = 180 + lcp[j-1] + w * (lcp[j] - lcp[j-1])
    end
    let j = j + 1
  end
  if (fc = 0) or (fcc = 0) or (ugf = 0)
    echo "loop: no crossover found"
    quit 1
  end
  * margins as the distance to -180 deg, whatever turn the continuous phase is on
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  while pmc > 180
    let pmc = pmc - 360
  end
  while pmc <= -180
    let pmc = pmc + 360
  end
  let gdb = 20 * log10(ldm[0])
  let adb = 20 * log10(am[0])
  let fcm = fc / 1e6
  let ugm = ugf / 1e6
  let fccm = fcc / 1e6
  set pm_$s = "$&pm"
  set pmc_$s = "$&pmc"
  set ga_$s = "$&adb"
  echo "$n_mdac_pm = $&pm"
  echo "$n_cmfb_pm = $&pmc"
  echo "$n_loop_gain = $&gdb"
  echo "$n_gain = $&adb"
  echo "$n_fc = $&fcm"
  echo "$n_ugf = $&ugm"
  echo "$n_beta_ph = $&bph"
  echo "$n_cmfb_fc = $&fccm"
  if $s = 1
    * closed-loop noise in state A, default solver (KLU breaks .noise)
    delete all
    noise v(outp, outn) vnz dec 10 1k 10g
    let noise_in_uv = onoise_total / 2 * 1e6
    echo "noise_in_uv = $&noise_in_uv"
  end
end
let pl = vector(2)
let pl[0] = $pm_1
let pl[1] = $pm_2
let mdac_pm_deg = vecmin(pl)
let pl[0] = $pmc_1
let pl[1] = $pmc_2
let cmfb_pm_deg = vecmin(pl)
let pl[0] = $ga_1
let pl[1] = $ga_2
let gain_db = vecmin(pl)
echo "mdac_pm_deg = $&mdac_pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "gain_db = $&gain_db"
.endc
.end
