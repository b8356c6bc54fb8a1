settle: MDAC residue settling after a 1 V differential output step
* The sampling pair takes the residue while A amplifies, so its charge kick is part of the error.

.param t0=200n t1=500n t2=600n t3=700n te=1100n cmfb0=0.3
.param h={vdd} e=0.2n

* SUPPLIES AND REFERENCES
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vrp vrps 0 0.85
rrp vrps refp 50
vrn vrns 0 0.35
rrn vrns refn 50
* VIN: -0.25 V differential in P0, +0.5 V from 10 ns into P1 (A does not track then)
vip vips 0 pwl(0 0.475 {t1+10n} 0.475 {t1+11n} 0.85)
.ic v(outp)=0.6 v(outn)=0.6 v(xdut.xop.cmfb)={cmfb0}
vin vins 0 pwl(0 0.725 {t1+10n} 0.725 {t1+11n} 0.35)
rip vips vinp 5k
rin vins vinn 5k

* DEVICE UNDER TEST AND ITS LOADS
xdut vinp vinn refp refn refn vcmo outp outn
+ ta sa ia ia_b 0 vdd fa fa_b upa1 upa1_b 0 vdd upa2 upa2_b dna2 dna2_b
+ tb sb 0 vdd ob ob_b fb fb_b 0 vdd 0 vdd 0 vdd 0 vdd
+ ck1 ck1b ck2 ck2b ibn vdd 0 mdac_core
xbias ibn vdd 0 bias
xlad refp refn thh thl vcmo 0 refladder
xch vinp vinn outp outn selv selo thh thl cclk qh qhb vh vdd 0 comparator
xcl vinp vinn outp outn selv selo thl thh cclk ql qlb vl vdd 0 comparator

* SWITCH CONTROLS
* each a kit inverter driven by the inverse level (source n<name>)
* pair A: tracks in P0 and P2, amplifies in P1 (D = 0: up1, dn2) and P3 (D = +1: up1, up2)
vta  nta  0 pwl(0 {h} {t0+3n} {h} {t0+3n+e} 0 {t1} 0 {t1+e} {h} {t2+3n} {h} {t2+3n+e} 0 {t3} 0 {t3+e} {h})
via  nia  0 pwl(0 {h} {t0+3n} {h} {t0+3n+e} 0 {t1+0.5n} 0 {t1+0.5n+e} {h} {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0 {t3+0.5n+e} {h})
vsa  nsa  0 pwl(0 {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h} {t3+3n} {h} {t3+3n+e} 0)
vup1 nup1 0 pwl(0 {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h} {t3+3n} {h} {t3+3n+e} 0)
vup2 nup2 0 pwl(0 {h} {t3+3n} {h} {t3+3n+e} 0)
vdn2 ndn2 0 pwl(0 {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h})
xita  ta    nta  vdd 0 sg13g2_inv_1
xiia  ia    nia  vdd 0 sg13g2_inv_1
xiiab ia_b  ia   vdd 0 sg13g2_inv_1
xisa  sa    nsa  vdd 0 sg13g2_inv_1
xifa  fa    nsa  vdd 0 sg13g2_inv_1
xifab fa_b  fa   vdd 0 sg13g2_inv_1
xiu1  upa1  nup1 vdd 0 sg13g2_inv_1
xiu1b upa1_b upa1 vdd 0 sg13g2_inv_1
xiu2  upa2  nup2 vdd 0 sg13g2_inv_1
xiu2b upa2_b upa2 vdd 0 sg13g2_inv_1
xid2  dna2  ndn2 vdd 0 sg13g2_inv_1
xid2b dna2_b dna2 vdd 0 sg13g2_inv_1
* pair B: reset / hold around the op-amp in P0 and P2, samples the residue in P1 and P3
vtb  ntb  0 pwl(0 0 {t0} 0 {t0+e} {h} {t1+3n} {h} {t1+3n+e} 0 {t2} 0 {t2+e} {h} {t3+3n} {h} {t3+3n+e} 0)
vsb  nsb  0 pwl(0 0 {t1+0.5n} 0 {t1+0.5n+e} {h} {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0 {t3+0.5n+e} {h})
vob  nob  0 pwl(0 {h} 13n {h} {13n+e} 0 {t1+0.5n} 0 {t1+0.5n+e} {h} {t1+3n} {h} {t1+3n+e} 0 {t2+0.5n} 0 {t2+0.5n+e} {h}
+ {t2+3n} {h} {t2+3n+e} 0 {t3+0.5n} 0 {t3+0.5n+e} {h} {t3+3n} {h} {t3+3n+e} 0)
xitb  tb    ntb  vdd 0 sg13g2_inv_1
xisb  sb    nsb  vdd 0 sg13g2_inv_1
xiob  ob    nob  vdd 0 sg13g2_inv_1
xiobb ob_b  ob   vdd 0 sg13g2_inv_1
xifb  fb    nob  vdd 0 sg13g2_inv_1
xifbb fb_b  fb   vdd 0 sg13g2_inv_1
* comparators: op-amp side selected except a 2.5 ns gap from 0.5 ns after each clock edge, VIN side
* off, strobe held in reset
vselo nselo 0 pulse(0 {h} 0.5n {e} {e} 2.5n 100n)
vselv nselv 0 {h}
vcclk ncclk 0 {h}
xiso  selo  nselo vdd 0 sg13g2_inv_1
xisv  selv  nselv vdd 0 sg13g2_inv_1
xicc  cclk  ncclk vdd 0 sg13g2_inv_1
* CMFB refresh: ck1 high in the first half of each 100 ns phase, ck2 in the second, 1 ns gaps;
* 50 ohm clock source with 1 ns edges
vck1 nck1s 0 pulse({h} 0 1n 1n 1n 47n 100n)
vck2 nck2s 0 pulse({h} 0 51n 1n 1n 47n 100n)
rck1 nck1s nck1 50
rck2 nck2s nck2 50
xick1  ck1  nck1 vdd 0 sg13g2_inv_1
xick1b ck1b ck1  vdd 0 sg13g2_inv_1
xick2  ck2  nck2 vdd 0 sg13g2_inv_1
xick2b ck2b ck2  vdd 0 sg13g2_inv_1

* rshunt: 1 Tohm from every node to ground lets the operating point solve the capacitor-only
* nodes (summing nodes, CMFB sense); it draws under 1 pA.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
* a short run reads the CMFB reference level; the main run starts its CMFB node there (an op of
* the whole deck has no DC path to the capacitor-only nodes)
save xdut.xop.vbcm
tran 1n 2n
let vb = v(xdut.xop.vbcm)[0]
alterparam cmfb0 = $&vb
reset
save outp outn vsup#branch
tran 1n 1100n
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
* each measure starts from a fresh value and is checked after
let r75 = 1e9
let rfin = 1e9
let r1 = 1e9
meas tran r75 find vod at=775n
meas tran rfin find vod at=1095n
meas tran r1 find vod at=595n
let rh = 1e9
meas tran rh find vod at=695n
meas tran vcm find voc at=1095n
meas tran tslew when vod=0.4 rise=1 from=703n
meas tran idd avg vsup#branch from=300n to=500n
let t20 = 1e9
let t80 = 1e9
meas tran t20 when vod=-0.3 rise=1 from=703n
meas tran t80 when vod=0.3 rise=1 from=703n
if (r75 > 1e8) or (rfin > 1e8) or (r1 > 1e8) or (rh > 1e8) or (t20 > 1e8) or (t80 > 1e8)
  echo "settle: a measure failed"
  quit 1
end
* residue step for the datasheet's settling plot
wrdata settle_residue.txt vod
let error_mv = abs(r75 - rfin) * 1000
let slew_ns = (tslew - 703n) * 1e9
let slope_v_per_us = 0.6 / (t80 - t20) * 1e-6
let resid_err_mv = (rfin - 0.5) * 1000
let r1_mv = (r1 + 0.5) * 1000
let hold_mv = (rh - r1) * 1000
let voc_mv = (vcm - 0.6) * 1000
let idd_ua = -idd * 1e6
echo "error_mv = $&error_mv"
echo "slew_ns = $&slew_ns"
echo "slope_v_per_us = $&slope_v_per_us"
echo "resid_err_mv = $&resid_err_mv"
echo "r1_mv = $&r1_mv"
echo "hold_mv = $&hold_mv"
echo "voc_mv = $&voc_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
