* comparator: StrongARM with a threshold pair, bootstrapped input mux and a valid output
.include bootswitch.sp

* No SR latch: the decision block captures once from valid, so an undecided comparator shows
* q = qb = 0 rather than an old bit. Pair and latch devices are separate instances, each with its
* own mismatch draw.
.subckt comparator vinp vinn outp outn selv selo thp thn clk q qb valid vdd vss

* INPUT MUX
xselvb selvb selv vdd vss sg13g2_inv_1
xselob selob selo vdd vss sg13g2_inv_1
* StrongARM gates only, a few kohm is plenty
xswvp vinp gp selv selvb vdd vss bootswitch
xswvn vinn gn selv selvb vdd vss bootswitch
xswop outp gp selo selob vdd vss bootswitch
xswon outn gn selo selob vdd vss bootswitch
* Hold capacitors, 150 fF. The tail's turn-on kicks the gates through Cgs, and without them the
* trip point moved outward by more than 100 mV.
xchp gp vss cap_cmim w=10u l=10u
xchn gn vss cap_cmim w=10u l=10u
* Kick compensation: the channel empties into the gate as the input device fills. 1.6 um keeps
* the trips within 0.9 mV of +-125 mV at tt, ss and ff.
xmdp  clk gp clk vss sg13_lv_nmos w=1.6u l=0.6u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
xmdn  clk gn clk vss sg13_lv_nmos w=1.6u l=0.6u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u

* STRONGARM
* tail, common source down in about 100 ps
xmt   cs  clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair, 1 um2, 5.5 mV a pair
xmip  dl  gp  cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin  dr  gn  cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* threshold pair, equal to the input pair
xmtn  dl  thn cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp  dr  thp cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch nmos, 7 mV a pair
xmnl  xl  xr  dl  vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnr  xr  xl  dr  vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch pmos, 5.7 mV a pair
xmpl  xl  xr  vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr  xr  xl  vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset
xmrxl xl  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxr xr  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrdl dl  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrdr dr  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUTS
* One inverter each on xl and xr. A nand2 there, whose inputs differ, gave 2 to 5 mV of offset.
xoq   q     xl vdd vss sg13g2_inv_1
xoqb  qb    xr vdd vss sg13g2_inv_1
xov   valid q qb vdd vss sg13g2_or2_1
.ends comparator
