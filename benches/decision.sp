decision bench: a recorded decision equals the DAC value the amplifying pair used

* gear integration; trtol back to 7 (ngspice lowers it to 1 when XSPICE bridges are present, which
* doubles the Newton iterations for no accuracy this bench needs)
.option method=gear reltol=1e-3 xtrtol=7 klu

* the deck starts unpowered, so its operating point is the zero state; every checked decision
* comes after the supply ramp, the reset and the power-up wait
vsup vsrc 0 pwl(0 0 0.2u {vdd})
rsup vsrc vdd 0.5
vrp refp_s 0 0.85
vrn refn_s 0 0.35
rrp refp_s refp 50
rrn refn_s refn 50
xlad refp refn thh thl vcmo 0 refladder

* inputs: a copy of the ladder's high tap plus an overdrive that sweeps -20 mV to +20 mV
* (differential) over the nine DAC-driving strobes of the first conversion and back over the
* second, about 4.4 mV a strobe, so that strobes land next to the comparator's own trip point
* wherever it lies within +-20 mV; 5 kohm a side, VIN and op-amp sides alike
xlad2 refp_s refn_s thh2 thl2 vcmo2 0 refladder
vodp odp thh2 pwl(0 -10m 1.80u -10m 2.80u 10m 3.80u 10m 4.80u -10m)
vodn odn thl2 pwl(0 10m 1.80u 10m 2.80u -10m 3.80u -10m 4.80u 10m)
rvp odp vinp 5k
rvn odn vinn 5k
rop odp outp 5k
ron odn outn 5k

vck clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rck clk_s clk 50
vrst rstn 0 pwl(0 0 0.32u 0 0.321u {vdd})

* time grid on a node of its own: breakpoints every 0.25 ns for 5 ns after each clock edge,
* because a longer step into the end of the gap stops Newton ("timestep too small")
vgrid grid 0 pwl(0n 0 0.25n 0.001 0.5n 0 0.75n 0.001 1n 0 1.25n 0.001 1.5n 0 1.75n 0.001 2n 0 2.25n 0.001 2.5n 0 2.75n 0.001 3n 0 3.25n 0.001 3.5n 0 3.75n 0.001 4n 0 4.25n 0.001 4.5n 0 4.75n 0.001 5n 0 50n 0.001 50.25n 0 50.5n 0.001 50.75n 0 51n 0.001 51.25n 0 51.5n 0.001 51.75n 0 52n 0.001 52.25n 0 52.5n 0.001 52.75n 0 53n 0.001 53.25n 0 53.5n 0.001 53.75n 0 54n 0.001 54.25n 0 54.5n 0.001 54.75n 0 55n 0.001 100n 0) r=0
rgrid grid 0 1meg

xcg clk trk sel msel ta sa ia ia_b oa oa_b fa fa_b ampa tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw selv selo ck1 ck1b ck2 ck2b vdd 0 clockgen
xch vinp vinn outp outn selv selo thh thl cstb qh qhb vh vdd 0 comparator
xcl vinp vinn outp outn selv selo thl thh cstb ql qlb vl vdd 0 comparator
xdec qh vh qlb vl capw nfrc fh_n fm_n ampa ampb dh dm
+ upa1 upa1_b dna1 dna1_b upa2 upa2_b dna2 dna2_b
+ upb1 upb1_b dnb1 dnb1_b upb2 upb2_b dnb2 dnb2_b vdd 0 decision

abr_in [clk rstn dh dm] [d_clk d_rstn d_dh d_dm] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [d_clk d_rstn d_dh d_dm] [d_trk d_sel d_msel d_nfrc d_fhn d_fmn d_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tester_ready4.vvp", "+prog:$ROOT/tests/cases/decision.prog"] delay=0.3n
abr_out [d_trk d_sel d_msel d_nfrc d_fhn d_fmn d_ready] [trk sel msel nfrc fh_n fm_n ready] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

.control
set num_threads=1
save v(upa1) v(dna1) v(upa2) v(dna2) v(upb1) v(dnb1) v(upb2) v(dnb2) v(ampa) v(ampb) v(clk)
tran 1n 5.0u
rusage all
wrdata decision.dat v(upa1) v(dna1) v(upa2) v(dna2) v(upb1) v(dnb1) v(upb2) v(dnb2) v(ampa) v(ampb)
echo "decision_run_done 1"
.endc
.end
