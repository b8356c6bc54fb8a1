#!/usr/bin/env python3
"""ripple: supply ripple against a mid-scale code (signoff command bench, design-review R6).

Runs once per corner and fixed-seed mismatch sample in $SIGNOFF_DIR (a mismatch-free netlist is
symmetric and would see the ripple only as common mode). One whole-converter deck (benches/
adcrun.py), from a supply ramp, `ready` and a dummy conversion, converts an input held in the
middle of code 512 (vin = +0.488 mV, half an LSB from each edge): first with a clean supply, then
six times with a 30 mVpp, 3 MHz square wave with 2 ns edges added to VDD. The ripple locks
to the 2 us conversion (six ripple periods), and a whole clock period moves it by 33.3 ns, so the
six rippled conversions take six delays across that 33.3 ns alignment period (0, 5.6, ... 27.8 ns
after the conversion's first rising clock edge); the ripple of each conversion starts in the
capture phase before it, after the previous conversion's last strobe.
Codes come from the raw decisions with the nominal weights g_A = g_B = 0.5 (a shift between two
conversions of one input does not depend on the weight at mid-scale). Figures:
    shift_lsb     largest |rippled code - clean code| over the six delays (floored codes)
    x_shift_lsb   the same shift before the floor: 512 |x_rippled - x_clean|, largest (x comes
                  from the ten decisions, so it moves in steps of 0.5 LSB at the finest)
Schematic, noiseless transient. At ss the bench exits non-zero at once unless ADC_LONG_RUNS=1
(benches/adcrun.py, CI_CORNERS).
"""
import math
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import adcrun as ar  # noqa: E402
import convfig as cf  # noqa: E402

VIN_MID = ((512 + 0.5) / 512 - 1) * 0.5      # centre of code 512 at Vref = 0.5 V
AMP_V = 0.015                                # 30 mVpp
PERIOD_RIP_NS = 1000.0 / 3.0                 # 3 MHz
EDGE_NS = 2.0
DELAYS_NS = [k * (100.0 / 3.0) / 6 for k in range(6)]


def ripple_pwl(windows):
    """PWL of the ripple source: for each (t0, t1, delay) window a square wave of +-AMP_V with
    EDGE_NS edges, high for the first half period after t0 + delay; 0 V outside the windows. A
    window that starts where the previous one ended takes its new phase within 0.5 ns."""
    half = PERIOD_RIP_NS / 2

    def level(t, t_ref):
        return AMP_V if math.floor((t - t_ref) / half) % 2 == 0 else -AMP_V

    pts = [(0.0, 0.0)]
    for t0, t1, dly in windows:
        ref = t0 + dly
        if pts[-1][0] >= t0 - 1.0:          # abuts the previous window
            t0 = pts[-1][0] + 0.5
            pts.append((t0, level(t0, ref)))
        else:
            pts += [(t0 - 1.0, 0.0), (t0, level(t0, ref))]
        n = math.floor((t0 - ref) / half) + 1
        while ref + n * half < t1:
            e = ref + n * half
            if e > t0:
                pts += [(e, level(e - 0.5 * half, ref)),
                        (e + EDGE_NS, level(e + 0.5 * half, ref))]
            n += 1
        if t1 > pts[-1][0]:
            pts.append((t1, pts[-1][1]))
    pts.append((pts[-1][0] + 1.0, 0.0))
    for (ta, _), (tb, _) in zip(pts, pts[1:]):
        if tb <= ta:
            raise ValueError("ripple PWL times must rise: %g after %g" % (tb, ta))
    return " ".join("%.3fn %.6f" % p for p in pts)


def main():
    t_start = time.time()
    ar.corner_in_budget("ripple")
    rundir = pathlib.Path(ar.env("SIGNOFF_DIR"))
    vvp = ar.build_tester(rundir)
    decks = {}
    for name, dls in (("rip", DELAYS_NS),):
        prog = [("cv", "dummy", VIN_MID, None), ("cv", "clean", VIN_MID, None)]
        prog += [("cv", "d%.1f" % d, VIN_MID, None) for d in dls]
        _t_ready, starts, _tstop = ar.schedule(prog)
        windows = []
        for j, d in enumerate(dls, 2):
            s1 = starts[j] + 50.0                 # first rising edge of the conversion
            windows.append((s1 - 100.0, s1 + 1900.0, d))
        decks[name] = (prog, ripple_pwl(windows))
    procs = {name: ar.start_deck(rundir, name, prog, vvp, ripple=pwl)
             for name, (prog, pwl) in decks.items()}
    ar.wait_decks(rundir, procs, "ripple")

    shifts, xshifts = [], []
    for name, (_p, _l, _t, plan) in procs.items():
        recs = ar.check_schedule(rundir, name, plan)
        x = {}
        for r in recs:
            print("record %s" % ar.rec_line(r))
            x[r["label"]] = cf.x_value(cf.decisions(r["bits"]), r["pair"], 0.5, 0.5)
        if "clean" not in x:
            sys.exit("ripple: deck %s has no clean conversion" % name)
        c0 = min(1023, max(0, int(512 * (1 + x["clean"]) // 1)))
        print("deck %s clean code %d (x %+.6f)" % (name, c0, x["clean"]))
        for lb, xv in x.items():
            if not lb.startswith("d") or lb == "dummy":
                continue
            c = min(1023, max(0, int(512 * (1 + xv) // 1)))
            shifts.append(c - c0)
            xshifts.append(512 * (xv - x["clean"]))
            print("deck %s ripple delay %s ns: code %d, shift %+d LSB, x shift %+.3f LSB"
                  % (name, lb[1:], c, c - c0, 512 * (xv - x["clean"])))
    if len(shifts) != len(DELAYS_NS):
        sys.exit("ripple: %d rippled conversions, not %d" % (len(shifts), len(DELAYS_NS)))
    print("shift_lsb = %d" % cf.worst_abs(shifts))
    print("x_shift_lsb = %.3f" % cf.worst_abs(xshifts))
    print("ripple wall time %.0f s" % (time.time() - t_start))


if __name__ == "__main__":
    main()
