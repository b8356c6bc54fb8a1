#!/usr/bin/env python3
"""convert: the whole converter on transistors converts held inputs (signoff command bench).

Runs once per corner in $SIGNOFF_DIR. It builds the sequencer's Icarus image, writes four
ngspice decks that each start from a supply ramp, wait for `ready`, convert once as a dummy
conversion and then run their part of the work:
    tpa   the test mode on one held input (+Vref/4 + 13 mV), pair A taking the forced D1
    tpb   the same with pair B taking it
    cv1, cv2  held inputs in1..in4 and in5..in8, back to back at 500 kS/s
and runs them in parallel, one ngspice thread each. The sequencer runs inside ngspice through
d_cosim (benches/tester_top.sv around rtl/sequencer.sv), and records every conversion's raw
decisions. Then the tester's weight procedure (tester/weight.tcl) turns the test records into
G_A, G_B and the weight word W, the recombination adder (rtl/recombine.sv, through
benches/recombine_tb.sv) turns the normal records into codes with that W, and the figures are
printed (benches/convfig.py):
    code_error_lsb   worst |code - ideal code| of the eight held inputs
    fit_error_lsb    worst distance of a code from the straight line fitted through the eight
    idd_ua           average VDD current while converting back to back (decks cv1 and cv2, worst)
    gain_error_pct, offset_error_lsb, vref_pins_mv (REFP - REFN at the cell's pins)
All figures are schematic (transistor-level cells with estimated wire loads; noiseless transient).
Any failed simulation, a schedule that differs from the plan, or a missing record exits non-zero.
At ss the bench exits non-zero at once unless ADC_LONG_RUNS=1 (benches/adcrun.py, CI_CORNERS).
"""
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import adcrun as ar  # noqa: E402
import convfig as cf  # noqa: E402


def main():
    t_start = time.time()
    corner = ar.corner_in_budget("convert")
    vref = float(ar.env("SIGNOFF_VREF"))
    rundir = pathlib.Path(ar.env("SIGNOFF_DIR"))
    inputs = ar.read_inputs()
    vvp = ar.build_tester(rundir)

    tmv = inputs["tmp"]
    decks = {
        "tpa": [("cv", "dummy", tmv, None), ("tp", "tm", tmv, "A +")],
        "tpb": [("cv", "dummy", tmv, None), ("tp", "tm", tmv, "B +")],
        "cv1": [("cv", "dummy", inputs["in1"], None)] +
               [("cv", "in%d" % i, inputs["in%d" % i], None) for i in (1, 2, 3, 4)],
        "cv2": [("cv", "dummy", inputs["in5"], None)] +
               [("cv", "in%d" % i, inputs["in%d" % i], None) for i in (5, 6, 7, 8)],
    }
    procs = {name: ar.start_deck(rundir, name, prog, vvp) for name, prog in decks.items()}
    ar.wait_decks(rundir, procs, "convert")

    records, idd, vrefp = [], [], []
    for name, (_p, _l, _t, plan) in procs.items():
        records += ar.check_schedule(rundir, name, plan)
        if name.startswith("cv"):
            idd.append(-1e6 * ar.deck_figure(rundir, name, "deck_idd_ua"))
            vrefp.append(ar.deck_figure(rundir, name, "deck_vref_v"))

    tm_file = rundir / "test_records.rec"
    tm_file.write_text("# test-mode records of the convert bench, corner %s\n" % corner +
                       "\n".join(ar.rec_line(r) for r in records if r["mode"] == "tm") + "\n")
    cv_file = rundir / "conversion_records.rec"
    cv_file.write_text("# normal records of the convert bench, corner %s\n" % corner +
                       "\n".join(ar.rec_line(r) for r in records if r["mode"] == "cv") + "\n")
    for r in records:
        print("record %s" % ar.rec_line(r))

    # the tester's weight procedure
    wt = subprocess.run(["tclsh", str(ar.ROOT / "tester/weight.tcl"), str(tm_file)],
                        capture_output=True, text=True)
    print(wt.stdout.rstrip())
    if wt.returncode != 0:
        sys.exit("convert: the weight procedure failed: " + (wt.stderr.strip() or wt.stdout.strip()))
    g_a, g_b, w = cf.parse_weights(wt.stdout)

    # recombination through the RTL
    rvvp = rundir / "recombine_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(rvvp), str(ar.ROOT / "benches/recombine_tb.sv"),
                    str(ar.ROOT / "rtl/recombine.sv")], check=True)
    rc = subprocess.run(["vvp", "-n", str(rvvp), "+records=%s" % cv_file, "+w=%s" % w[2:]],
                        capture_output=True, text=True)
    if rc.returncode != 0:
        sys.exit("convert: recombination failed: " + rc.stdout[-500:] + rc.stderr[-500:])
    codes = cf.parse_codes(rc.stdout)

    labels = ["in%d" % i for i in range(1, 9)]
    for lb in labels:
        if lb not in codes or len(codes[lb]) != 1:
            sys.exit("convert: no single code for %s" % lb)
    vins = [inputs[lb] for lb in labels]
    cds = [codes[lb][0] for lb in labels]
    errs = cf.code_errors(vins, cds, vref)
    _a, _b, res = cf.line_fit(vins, cds)
    gain, offset = cf.gain_offset(vins, cds, vref)
    for lb, v, c, e in zip(labels, vins, cds, errs):
        print("held %s vin %+.6f V code %4d ideal %4d error %+d"
              % (lb, v, c, cf.ideal_code(v, vref), e))
    if "dummy" in codes:
        print("dummy conversions (first after ready), codes: %s" % codes["dummy"])
    print("weights: G_A %.6f G_B %.6f W %s (schematic, this run's test mode)" % (g_a, g_b, w))
    print("logic share of the supply current: not included (the synthesised logic's power comes"
          " from the flow, which is not built yet)")
    print("code_error_lsb = %d" % cf.worst_abs(errs))
    print("fit_error_lsb = %.3f" % cf.worst_abs(res))
    print("idd_ua = %.1f" % max(idd))
    print("gain_error_pct = %.4f" % gain)
    print("offset_error_lsb = %.3f" % offset)
    print("vref_pins_mv = %.2f" % (1000 * min(vrefp)))
    print("convert wall time %.0f s" % (time.time() - t_start))


if __name__ == "__main__":
    main()
