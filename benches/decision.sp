* decision bench (design-review R10): a recorded decision equals the DAC select that was used.
*
* Both comparators, the reference ladder, clockgen and the decision block on transistors, with the
* sequencer (benches/tester_top.sv around rtl/sequencer.sv, built with a 4-cycle power-up wait by
* `make logic`) in d_cosim. Both comparator inputs (VIN and the op-amp-output side) are held at
* the high threshold with an overdrive ramping slowly through zero (-10 mV to +10 mV over the three
* conversions), so that the strobes near the comparator's trip point decide slowest (a strobe
* exactly at the trip point, which would stay undecided, is not aimed at). The deck writes the DAC
* selects of both pairs; benches/decision_post.py reads them in the middle of each amplify phase,
* decodes the DAC value used and compares it with the decision the sequencer recorded for that
* phase. Figures: mismatch_count (must be 0), checked_count, zero_count (decisions that came out
* 0: below the high comparator's trip, or undecided). Schematic.
*
* gear integration; trtol back to 7 (ngspice lowers it to 1 when XSPICE bridges are present, which
* doubles the Newton iterations for no accuracy this bench needs)
.option method=gear reltol=1e-3 xtrtol=7

vsup vsrc 0 pwl(0 0 0.2u {vdd})
rsup vsrc vdd 0.5
vrp refp_s 0 0.85
vrn refn_s 0 0.35
rrp refp_s refp 50
rrn refn_s refn 50
xlad refp refn thh thl vcmo 0 refladder

* the inputs come from the same bench references through a copy of the ladder (thh - thl = Vref/4
* by the resistor ratio) plus an overdrive that ramps from -10 mV to +10 mV differential over the
* three conversions (about 0.74 mV a strobe), so that the strobes cross the comparator's own trip
* point (in this bench a few mV from the nominal threshold), where it decides slowest; 5 kohm a side
xlad2 refp_s refn_s thh2 thl2 vcmo2 0 refladder
vodp odp thh2 pwl(0 -5m 0.85u -5m 6.85u 5m)
vodn odn thl2 pwl(0 5m 0.85u 5m 6.85u -5m)
rvp odp vinp 5k
rvn odn vinn 5k
rop odp outp 5k
ron odn outn 5k

vck clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rck clk_s clk 50
vrst rstn 0 pwl(0 0 0.32u 0 0.321u {vdd})

* time grid (a source on its own node, joined to nothing of the circuit): breakpoints every
* 0.25 ns for 5 ns after each clock edge (doc/design-notes.md: "timestep too small")
vgrid grid 0 pwl(0n 0 0.25n 0.001 0.5n 0 0.75n 0.001 1n 0 1.25n 0.001 1.5n 0 1.75n 0.001 2n 0 2.25n 0.001 2.5n 0 2.75n 0.001 3n 0 3.25n 0.001 3.5n 0 3.75n 0.001 4n 0 4.25n 0.001 4.5n 0 4.75n 0.001 5n 0 50n 0.001 50.25n 0 50.5n 0.001 50.75n 0 51n 0.001 51.25n 0 51.5n 0.001 51.75n 0 52n 0.001 52.25n 0 52.5n 0.001 52.75n 0 53n 0.001 53.25n 0 53.5n 0.001 53.75n 0 54n 0.001 54.25n 0 54.5n 0.001 54.75n 0 55n 0.001 100n 0) r=0
rgrid grid 0 1meg

xcg clk trk sel msel ta sa ia ia_b oa oa_b fa fa_b ampa tb sb ib ib_b ob ob_b fb fb_b ampb
+ cstb capw mselo ck1 ck1b ck2 ck2b vdd 0 clockgen
xch vinp vinn outp outn mselo thh thl cstb qh qhb vh vdd 0 comparator
xcl vinp vinn outp outn mselo thl thh cstb ql qlb vl vdd 0 comparator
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
tran 1n 7.0u
wrdata decision.dat v(upa1) v(dna1) v(upa2) v(dna2) v(upb1) v(dnb1) v(upb2) v(dnb2) v(ampa) v(ampb)
echo "decision_run_done 1"
.endc
.end
