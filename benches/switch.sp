switch: on-resistance and off-leakage of every switch type of mdac_core
* The driven sides are ideal ramps and 10 uA is pushed into the capacitor side, so
* R_on = (V(node) - V(source)) / 10 uA with under 1.5 % from the capacitor currents.

.param h={vdd} e=0.2n

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
* driven sides: ideal sources, ramped in their window, dc levels for the leakage op
vvp vinp 0 dc 0.85 pwl(0 0.3 50n 0.3 1050n 0.9)
vvn vinn 0 dc 0.85 pwl(0 0.3 50n 0.3 1050n 0.9)
vop outp 0 dc 0.85 pwl(0 0.3 50n 0.3 1050n 0.9)
von outn 0 dc 0.85 pwl(0 0.3 50n 0.3 1050n 0.9)
vcm vcmi 0 dc 0.85 pwl(0 0.3 50n 0.3 1050n 0.9)
vrp refp 0 dc 0.85 pwl(0 0.85 1150n 0.3 2150n 0.9)
vrn refn 0 dc 0.85 pwl(0 0.35 1150n 0.3 2150n 0.9)
vcmo vcmo 0 0.6

xdut vinp vinn refp refn vcmi vcmo outp outn
+ ta sa ia ia_b 0 vdd fa fa_b upa1 upa1_b 0 vdd 0 vdd dna2 dna2_b
+ tb sb 0 vdd ob ob_b fb fb_b 0 vdd 0 vdd 0 vdd 0 vdd
+ ck1 ck1b ck2 ck2b ibn vdd 0 mdac_core
xbias ibn vdd 0 bias

* controls: kit inverters fed the inverse level; dc levels: everything off
vta  nta  0 dc {h}
vfa  nfa  0 dc {h}
vsb  nsb  0 dc {h}
via  nia  0 dc {h} pwl(0 {h} 20n {h} {20n+e} 0 1100n 0 {1100n+e} {h})
vob  nob  0 dc {h} pwl(0 {h} 20n {h} {20n+e} 0 1100n 0 {1100n+e} {h})
vtb  ntb  0 dc {h} pwl(0 {h} 20n {h} {20n+e} 0 1100n 0 {1100n+e} {h})
vsa  nsa  0 dc {h} pwl(0 {h} 1120n {h} {1120n+e} 0)
vdac ndac 0 dc {h} pwl(0 {h} 1120n {h} {1120n+e} 0)
xita  ta     nta  vdd 0 sg13g2_inv_1
xisa  sa     nsa  vdd 0 sg13g2_inv_1
xiia  ia     nia  vdd 0 sg13g2_inv_1
xiiab ia_b   ia   vdd 0 sg13g2_inv_1
xifa  fa     nfa  vdd 0 sg13g2_inv_1
xifab fa_b   fa   vdd 0 sg13g2_inv_1
xiu1  upa1   ndac vdd 0 sg13g2_inv_1
xiu1b upa1_b upa1 vdd 0 sg13g2_inv_1
xid2  dna2   ndac vdd 0 sg13g2_inv_1
xid2b dna2_b dna2 vdd 0 sg13g2_inv_1
xitb  tb     ntb  vdd 0 sg13g2_inv_1
xisb  sb     nsb  vdd 0 sg13g2_inv_1
xiob  ob     nob  vdd 0 sg13g2_inv_1
xiobb ob_b   ob   vdd 0 sg13g2_inv_1
xifb  fb     nob  vdd 0 sg13g2_inv_1
xifbb fb_b   fb   vdd 0 sg13g2_inv_1
* CMFB clocks held (ck1 high): the op-amp is only a load here
vck1 nck1 0 0
vck2 nck2 0 {h}
xick1  ck1  nck1 vdd 0 sg13g2_inv_1
xick1b ck1b ck1  vdd 0 sg13g2_inv_1
xick2  ck2  nck2 vdd 0 sg13g2_inv_1
xick2b ck2b ck2  vdd 0 sg13g2_inv_1

* test currents into the capacitor-side nodes
iin  0 xdut.b1ap 10u
io   0 xdut.b1bp 10u
ifb  0 xdut.bfbp 10u
itop 0 xdut.tbp  10u
idn  0 xdut.b1an 10u
isum 0 xdut.tap  10u
* summing node forced in window 2 (its own ramp, the VCMI range and beyond)
rsn xdut.sin nsn 1
vsn nsn 0 dc 0.35 pwl(0 0.3 1150n 0.3 2150n 0.9)

* leakage: holding sources through 1e15 ohm during the transient, 1 ohm for the leakage op
rl1 xdut.b1ap nl1 1e15
vl1 nl1 0 dc 0.35
rl2 xdut.bfbp nl2 1e15
vl2 nl2 0 dc 0.35
rl3 xdut.tap nl3 1e15
vl3 nl3 0 dc 0.35
rl4 xdut.b1an nl4 1e15
vl4 nl4 0 dc 0.35

* the other summing node and the CMFB node: held for the leakage op only, so that it has a DC
* solution without the transient fallback
rhp xdut.sip nhp 1e15
vhp nhp 0 dc 0.35
rhc xdut.xop.cmfb nhc 1e15
vhc nhc 0 dc 0.3

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save vinp outp vcmi refp refn xdut.sin xdut.b1ap xdut.b1bp xdut.bfbp xdut.tbp xdut.b1an xdut.tap vl1#branch vl2#branch vl3#branch vl4#branch
tran 1n 2200n
let r_in = (v(xdut.b1ap) - v(vinp)) / 10u
let r_o = (v(xdut.b1bp) - v(outp)) / 10u
let r_fb = (v(xdut.bfbp) - v(outp)) / 10u
let r_top = (v(xdut.tbp) - v(vcmi)) / 10u
let r_dp = (v(xdut.b1ap) - v(refp)) / 10u
let r_dn = (v(xdut.b1an) - v(refn)) / 10u
let r_sum = (v(xdut.tap) - v(xdut.sin)) / 10u
* channel voltage of each switch = its driven side; worst R_on inside each range
let ron_in_max_ohm = 0
let ron_o_max_ohm = 0
let ron_fb_max_ohm = 0
let ron_top_max_ohm = 0
let ron_sum_max_ohm = 0
let ron_dacp_max_ohm = 0
let ron_dacn_max_ohm = 0
let ron_in_sweep_ohm = 0
let ron_fb_sweep_ohm = 0
let ron_top_sweep_ohm = 0
let ron_dacp_sweep_ohm = 0
let ron_dacn_sweep_ohm = 0
let n = length(time)
let i = 0
while i < n
  let t = time[i]
  if (t > 60n) and (t < 1040n)
    let va = v(vinp)[i]
    if (va > 0.305) and (va < 0.895)
      if r_in[i] > ron_in_sweep_ohm
        let ron_in_sweep_ohm = r_in[i]
      end
      if r_fb[i] > ron_fb_sweep_ohm
        let ron_fb_sweep_ohm = r_fb[i]
      end
      if r_top[i] > ron_top_sweep_ohm
        let ron_top_sweep_ohm = r_top[i]
      end
    end
    if (va >= 0.35) and (va <= 0.85)
      if r_in[i] > ron_in_max_ohm
        let ron_in_max_ohm = r_in[i]
      end
      if r_o[i] > ron_o_max_ohm
        let ron_o_max_ohm = r_o[i]
      end
      if r_fb[i] > ron_fb_max_ohm
        let ron_fb_max_ohm = r_fb[i]
      end
    end
    if (va >= 0.3) and (va <= 0.4)
      if r_top[i] > ron_top_max_ohm
        let ron_top_max_ohm = r_top[i]
      end
    end
  end
  if (t > 1160n) and (t < 2140n)
    let vr = v(refp)[i]
    if (vr > 0.305) and (vr < 0.895)
      if r_dp[i] > ron_dacp_sweep_ohm
        let ron_dacp_sweep_ohm = r_dp[i]
      end
      if r_dn[i] > ron_dacn_sweep_ohm
        let ron_dacn_sweep_ohm = r_dn[i]
      end
    end
    if (vr >= 0.8) and (vr <= 0.9)
      if r_dp[i] > ron_dacp_max_ohm
        let ron_dacp_max_ohm = r_dp[i]
      end
    end
    if (vr >= 0.3) and (vr <= 0.4)
      if r_dn[i] > ron_dacn_max_ohm
        let ron_dacn_max_ohm = r_dn[i]
      end
      if r_sum[i] > ron_sum_max_ohm
        let ron_sum_max_ohm = r_sum[i]
      end
    end
  end
  let i = i + 1
end
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_o_max_ohm = $&ron_o_max_ohm"
echo "ron_fb_max_ohm = $&ron_fb_max_ohm"
echo "ron_top_max_ohm = $&ron_top_max_ohm"
echo "ron_sum_max_ohm = $&ron_sum_max_ohm"
echo "ron_dacp_max_ohm = $&ron_dacp_max_ohm"
echo "ron_dacn_max_ohm = $&ron_dacn_max_ohm"
echo "ron_in_sweep_ohm = $&ron_in_sweep_ohm"
echo "ron_fb_sweep_ohm = $&ron_fb_sweep_ohm"
echo "ron_top_sweep_ohm = $&ron_top_sweep_ohm"
echo "ron_dacp_sweep_ohm = $&ron_dacp_sweep_ohm"
echo "ron_dacn_sweep_ohm = $&ron_dacn_sweep_ohm"

* LEAKAGE
* all switches off, held plates against the far end of the driven sides' range
alter rl1 = 1
alter rl2 = 1
alter rl3 = 1
alter rl4 = 1
* summing nodes at VCMI, where the loop holds them
alter rsn = 1
alter rhp = 1
alter rhc = 1
alter iin dc = 0
alter io dc = 0
alter ifb dc = 0
alter itop dc = 0
alter idn dc = 0
alter isum dc = 0
* plates at 0.35 V, driven sides at 0.85 V (dc levels above)
op
let lk = vector(4)
let lk[0] = abs(i(vl1))
let lk[1] = abs(i(vl2))
let lk[2] = abs(i(vl3))
let lk[3] = abs(i(vl4))
let lk1 = vecmax(lk)
set lk1 = "$&lk1"
* plates at 0.85 V, driven sides at 0.35 V
alter vl1 dc = 0.85
alter vl2 dc = 0.85
alter vl3 dc = 0.85
alter vl4 dc = 0.85
alter vvp dc = 0.35
alter vvn dc = 0.35
alter vop dc = 0.35
alter von dc = 0.35
alter vcm dc = 0.35
alter vrp dc = 0.85
alter vrn dc = 0.35
op
let lk = vector(5)
let lk[0] = abs(i(vl1))
let lk[1] = abs(i(vl2))
let lk[2] = abs(i(vl3))
let lk[3] = abs(i(vl4))
let lk[4] = $lk1
let leak_max_pa = vecmax(lk) * 1e12
echo "leak_max_pa = $&leak_max_pa"
.endc
.end
