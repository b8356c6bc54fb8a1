* comparator: StrongARM with a second input pair for its threshold, bootstrapped input mux,
* output buffers and a valid output. No SR latch: the decision is captured once, from valid, in the
* decision block, so an undecided comparator shows q = qb = 0 rather than an old bit.
*
*   vinp vinn  converter input (selected while selv = 1)
*   outp outn  op-amp outputs (selected while selo = 1)
*   selv selo  mux selects from kit standard cells, VIN side and op-amp side; both low in the gap
*              after each rising clock edge so that every boost capacitor recharges each period
*   thp thn    threshold: q = 1 when (in_p - in_n) > (thp - thn); from the refladder taps
*   clk        1 evaluates, 0 resets (q = qb = 0, valid = 0); driven by a kit standard cell
*   q qb valid outputs, each from a kit cell, each driving standard-cell inputs
*
* Core: the two pairs share the tail and the drain nodes: dl collects in_p and thn, dr collects in_n
* and thp, so the latch resolves on (in_p + thn) - (in_n + thp). At the trip point in_p = thp and
* in_n = thn when the input and the taps share the 0.6 V common mode, so the trip point does not
* depend on the pairs' large-signal curve. Pairs and latch devices are separate instances so that
* each one takes its own mismatch draw.
*
* Devices: 15 MOSFETs and 2 cap_cmim in the core and mux hold; 4 bootswitch instances (10 MOSFETs
* + 1 cap_cmim each); kit cells inv_1 x 4 and or2_1 (14 MOSFETs): 69 MOSFETs and 6 cap_cmim.
* Wire loads: every net of this cell stays inside the cell (a few um); the long nets (inputs, taps,
* q/qb/valid to the decision block) take their loads at the top level.
.include bootswitch.sp

.subckt comparator vinp vinn outp outn selv selo thp thn clk q qb valid vdd vss

* ---- input mux: gp/gn are the StrongARM gates only, so a few kohm of R_on is plenty ----
xselvb selvb selv vdd vss sg13g2_inv_1
xselob selob selo vdd vss sg13g2_inv_1
xswvp vinp gp selv selvb vdd vss bootswitch
xswvn vinn gn selv selvb vdd vss bootswitch
xswop outp gp selo selob vdd vss bootswitch
xswon outn gn selo selob vdd vss bootswitch
* hold capacitors on the StrongARM gates: the tail's turn-on pulls the pairs' common source down
* by about 0.6 V and kicks the gates through Cgs (8 fF) common mode. Without them the gates (about
* 25 fF) dropped 100-150 mV while the taps did not, and the input pair then integrated at a lower
* overdrive than the threshold pair: the trip point moved outward by more than 100 mV. 10 um x
* 10 um cap_cmim (150 fF) a side: kick of about 10 mV, trip +13 / -8 mV off; settling behind
* 5 kohm + R_on: 1.2 ns. The op-amp sees this 170 fF a side behind R_on while selo = 1.
xchp gp vss cap_cmim w=10u l=10u
xchn gn vss cap_cmim w=10u l=10u
* kick compensation: a dummy nmos on each gate with source and drain on clk. While clk = 0 its
* channel is on and holds about the charge that the input device's channel (in saturation, 2/3 of
* Cox W L) takes when the tail fires; clk rising empties it back into the gate as the input device
* fills, and the reverse at reset. The mux is open at the strobe, so the hold capacitors take the
* whole kick: 0.8 um left the trips 12.5 mV outward, 1.4 um +3.7 mV and 1.8 um -2.0 mV (tt); at
* 1.6 um they sit within 0.9 mV of +-125 mV at tt, ss and ff (offset bench, no mismatch).
xmdp  clk gp clk vss sg13_lv_nmos w=1.6u l=0.6u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
xmdn  clk gn clk vss sg13_lv_nmos w=1.6u l=0.6u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u

* ---- StrongARM core ----
* tail: 2 um x 0.13 um: pulls the common source down in ~100 ps so the pairs integrate at once
xmt   cs  clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair: W*L = 1 um^2 each: sigma(dVt) = 3.9 mV a device, 5.5 mV a pair
xmip  dl  gp  cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin  dr  gn  cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* threshold pair: the same size as the input pair, so equal gm refers its 125 mV 1:1 to the input
xmtn  dl  thn cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp  dr  thp cs  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch nmos: W*L = 0.6 um^2 (sigma 7 mV a pair); their offset is divided by the pairs' gain
xmnl  xl  xr  dl  vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnr  xr  xl  dr  vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch pmos: regenerate to vdd; W*L = 0.3 um^2, pmos A_vt 2.2 mV um: 5.7 mV a pair
xmpl  xl  xr  vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr  xr  xl  vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset: outputs and pair drains to vdd while clk = 0 (a defined state at power-up too)
xmrxl xl  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrxr xr  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrdl dl  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrdr dr  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- outputs: xl falls when the left side (in_p, thn) wins, so q = not xl ----
* xl and xr carry one inverter each and nothing else: equal loads (a nand2 on xl/xr, whose two
* inputs differ, gave 2-5 mV of systematic offset); valid = q or qb, one gate later
xoq   q     xl vdd vss sg13g2_inv_1
xoqb  qb    xr vdd vss sg13g2_inv_1
xov   valid q qb vdd vss sg13g2_or2_1
.ends comparator
