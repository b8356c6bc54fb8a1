* decision bench (design-review R10): a recorded decision equals the DAC select that was used.
*
* Both comparators, the reference ladder, clockgen and the decision block on transistors, with the
* sequencer (benches/tester_top.sv around rtl/sequencer.sv, built with a 4-cycle power-up wait by
* `make logic`) in d_cosim. Both comparator inputs (VIN and the op-amp-output side) are held at
* the high threshold with overdrives of 0, +20 uV and -20 uV, one per conversion, so that nearly
* every strobe of the high comparator is undecided or late. The deck writes the DAC selects of
* both pairs and the phase levels; benches/decision_post.py reads them at the middle of each
* amplify phase, decodes the DAC value used and compares it with the decision the sequencer
* recorded for that phase. Figures: mismatch_count (must be 0), undecided_count (decisions that
* came out 0 at zero overdrive, for information). Schematic.
*
* trtol back to 7: ngspice lowers it to 1 when XSPICE bridges are present, which doubles the
* Newton iterations of the transistor part for no accuracy the bench needs; gear integration
* rides through the metastable comparator where the trapezoidal rule stopped (timestep too small)
.option method=gear reltol=1e-3 xtrtol=7

vsup vsrc 0 pwl(0 0 0.2u {vdd})
rsup vsrc vdd 0.5
vrp refp_s 0 0.85
vrn refn_s 0 0.35
rrp refp_s refp 50
rrn refn_s refn 50
xlad refp refn thh thl vcmo 0 refladder

* the threshold voltage itself, followed by two equal-gain buffers of the ladder taps would be
* ideal; instead the inputs are set from the same bench references through a copy of the ladder
* (thh - thl = Vref/4 by the resistor ratio) plus a small PWL overdrive, 5 kohm per side
xlad2 refp_s refn_s thh2 thl2 vcmo2 0 refladder
vodp odp thh2 pwl(0 0 2.65u 0 2.66u 10u 4.65u 10u 4.66u -10u)
vodn odn thl2 pwl(0 0 2.65u 0 2.66u -10u 4.65u -10u 4.66u 10u)
rvp odp vinp 5k
rvn odn vinn 5k
rop odp outp 5k
ron odn outn 5k

vck clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rck clk_s clk 50
vrst rstn 0 pwl(0 0 0.32u 0 0.321u {vdd})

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
