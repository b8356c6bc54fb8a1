offset: comparator trip points by successive approximation, decision time, supply current
* One run is one mismatch sample, and alter keeps the draw through the search.

* SUPPLIES
* VDD through 0.5 ohm; the comparators' supply through an ammeter
vsup  vdd0 0 {vdd}
rsup  vdd0 vdd 0.5
vicmp vdd vddc 0
* on-chip supply decoupling and wiring of the VDD net (0.6 pF), and of the comparators' branch
xcdd  vdd 0 cap_cmim w=20u l=20u
xcddc vddc 0 cap_cmim w=10u l=10u

* REFERENCE
* 50 ohm a pin, then the ladder
vrefp rp0 0 {0.6 + vref/2}
rrefp rp0 refp 50
vrefn rn0 0 {0.6 - vref/2}
rrefn rn0 refn 50
xlad  refp refn thh thl vcmo 0 refladder

* INPUTS
* 5 kohm per side, 0.6 V common mode (values set by alter in the search)
vihp  ihp0 0 0.6625
rihp  ihp0 vinph 5k
vihn  ihn0 0 0.5375
rihn  ihn0 vinnh 5k
vilp  ilp0 0 0.5375
rilp  ilp0 vinpl 5k
viln  iln0 0 0.6625
riln  iln0 vinnl 5k
* op-amp outputs (the mux's other side): held at VCMO through about the op-amp's output resistance
vop   op0 0 0.6
rop   op0 outp 1k
ron   op0 outn 1k

* CONTROLS
* source -> kit buffer -> comparators; clock through 50 ohm with 1 ns edges
* mux: the op-amp side until 1 ns, then VIN until the gap opens it just before the strobe, as
* clockgen's early edge does in the converter (the kick then lands on the hold capacitors alone)
vsel  sel0 0 pwl(0 0 1n 0 1.1n {vdd} 10.8n {vdd} 10.9n 0)
vselo selo0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbsel selv sel0 vdd 0 sg13g2_buf_2
xbselo selo selo0 vdd 0 sg13g2_buf_2
* first rise at 10.5 ns (50 % at 11 ns); 10 MHz afterwards for the supply-current run
vclk  clk0 0 pulse(0 {vdd} 10.5n 1n 1n 49n 100n)
rclk  clk0 clk1 50
xbclk clk clk1 vdd 0 sg13g2_buf_2

* THE TWO COMPARATORS
xhi vinph vinnh outp outn selv selo thh thl clk qh qbh vh vddc 0 comparator
xlo vinpl vinnl outp outn selv selo thl thh clk ql qbl vl vddc 0 comparator

* LOADS
* each output drives one standard-cell input in the decision block
xlqh  lqh  qh  vdd 0 sg13g2_inv_1
xlqbh lqbh qbh vdd 0 sg13g2_inv_1
xlvh  lvh  vh  vdd 0 sg13g2_inv_1
xlql  lql  ql  vdd 0 sg13g2_inv_1
xlqbl lqbl qbl vdd 0 sg13g2_inv_1
xlvl  lvl  vl  vdd 0 sg13g2_inv_1

* rshunt: the bootstrapped gates of the switches that are on at t = 0 have no DC path (they are
* held by their boost capacitors); 1 Tohm to ground gives the operating point a solution at ss
* and droops a held gate by 2 uV/us, far below the junction leakage
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
let t0 = 0

* SUCCESSIVE APPROXIMATION, BOTH COMPARATORS AT ONCE
let loh = 0.125 - 0.128
let hih = 0.125 + 0.128
let lol = -0.125 - 0.128
let hil = -0.125 + 0.128
let k = 0
let nbad = 0
while k lt 10
  let mh = (loh + hih) / 2
  let ml = (lol + hil) / 2
  let a = 0.6 + mh/2
  alter vihp dc = a
  let a = 0.6 - mh/2
  alter vihn dc = a
  let a = 0.6 + ml/2
  alter vilp dc = a
  let a = 0.6 - ml/2
  alter viln dc = a
  tran 0.1n 13n
  let n = length(time) - 1
  let qhv = v(qh)[n]
  let qbhv = v(qbh)[n]
  let qlv = v(ql)[n]
  let qblv = v(qbl)[n]
  * q = 1: the input is above the trip point. An undecided strobe (q = qb = 0) counts as below
  if qhv gt 0.6
    let hih = mh
  else
    let loh = mh
  end
  if qlv gt 0.6
    let hil = ml
  else
    let lol = ml
  end
  let dh = (qhv gt 0.6) + (qbhv gt 0.6)
  let dl = (qlv gt 0.6) + (qblv gt 0.6)
  if dh <> 1
    let nbad = nbad + 1
  end
  if dl <> 1
    let nbad = nbad + 1
  end
  destroy all
  let k = k + 1
end
let trh = (loh + hih) / 2
let trl = (lol + hil) / 2
let pos = (trh - 0.125) * 1000
let neg = (trl + 0.125) * 1000
echo "pos_mv = $&pos"
echo "neg_mv = $&neg"
echo "undecided_strobes = $&nbad"

* DECISION TIME
* hi at its trip +- 10 mV
let tworst = 0
let s = -1
while s lt 2
  let a = 0.6 + (trh + s*0.010)/2
  alter vihp dc = a
  let a = 0.6 - (trh + s*0.010)/2
  alter vihn dc = a
  tran 0.05n 13n
  let td = -1
  meas tran td trig v(clk) val=0.6 rise=1 targ v(vh) val=0.6 rise=1
  if td lt 0
    echo "error: no valid edge at overdrive $&s x 10 mV"
    let td = 1
  end
  if td gt tworst
    let tworst = td
  end
  destroy all
  let s = s + 2
end
let tdec = tworst * 1e9
echo "tdec_ns = $&tdec"

* SUPPLY CURRENT AT 10 MHZ
* average over 2 periods
* (TSTEP 0.1 ns: with 0.5 ns some mismatch samples stopped on 'timestep too small' at a reset edge)
alter vihp dc = 0.6
alter vihn dc = 0.6
alter vilp dc = 0.6
alter viln dc = 0.6
tran 0.1n 300n
meas tran iavg avg i(vicmp) from=100n to=300n
let idd = iavg * 1e6
echo "idd_ua = $&idd"
meas tran vth avg v(thh) from=100n to=300n
meas tran vtl avg v(thl) from=100n to=300n
meas tran vcm avg v(vcmo) from=100n to=300n
let a = (vth - 0.6625) * 1000
echo "thh_mv = $&a"
let a = (vtl - 0.5375) * 1000
echo "thl_mv = $&a"
let a = (vcm - 0.6) * 1000
echo "vcmo_mv = $&a"
* largest excursion of a threshold tap over the two strobes, against its own average
meas tran thmax max v(thh) from=100n to=300n
meas tran thmin min v(thh) from=100n to=300n
meas tran tlmax max v(thl) from=100n to=300n
meas tran tlmin min v(thl) from=100n to=300n
let k1 = max(thmax - vth, vth - thmin)
let k2 = max(tlmax - vtl, vtl - tlmin)
let a = max(k1, k2) * 1000
echo "tap_kick_mv = $&a"
.endc
.end
