"""Whole-converter decks shared by the convert and ripple benches (signoff command benches).

A deck starts from a supply ramp, releases the tester's reset, waits for the sequencer's `ready`
and then runs a program of conversions (benches/tester_top.sv around rtl/sequencer.sv, in Icarus
through d_cosim). schedule() gives the planned start of each conversion; check_schedule() fails a
run whose conversions started elsewhere, so that held inputs and ripple phases line up.
"""
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import convfig as cf  # noqa: E402

ROOT = pathlib.Path.cwd()
READY_CYCLES = 60          # the sequencer's power-up wait: rtl/sequencer.sv's READY_CYCLES (checked)
PERIOD_NS = 100.0
T_RST_NS = 1220.0          # reset released (supply ramp 0 -> VDD over 0..1000 ns)
T_FALL0_NS = 100.5         # bench clock: falling edges at 100.5 + k*100 ns, rising at 50.5 + k*100
LEN = {"cv": 20, "tp": 62}  # phases of a normal conversion and of a test pair (2 x 31)
DECK_TIMEOUT_S = 4800      # a deck still running after 80 minutes is a failure
# Whole-converter runs at the slow corner take longer than CI's time on this machine (about 3 to 5
# minutes per simulated us with the other benches running; doc/design-notes.md). CI runs these
# benches at the corners below and fails the others at once, with that reason; `make corners` and
# `make mc` set ADC_LONG_RUNS=1 to run every corner.
CI_CORNERS = ("tt", "ff")


def corner_in_budget(bench):
    """Exits non-zero, with the reason, at a corner whose whole-converter run is left to the long
    make targets; returns the corner otherwise."""
    corner = env("SIGNOFF_CORNER")
    if corner not in CI_CORNERS and os.environ.get("ADC_LONG_RUNS") != "1":
        sys.exit("%s: not run at %s here: the whole-converter transient at this corner takes longer"
                 " than the CI budget (about 3 to 5 minutes a simulated us); run it with"
                 " ADC_LONG_RUNS=1 (make corners, make mc)" % (bench, corner))
    return corner


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        sys.exit("convert: %s is not set (run this through signoff)" % name)
    return v


def read_inputs():
    vals = {}
    path = ROOT / "tests/cases/convert_inputs.txt"
    for line in path.read_text().splitlines():
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        f = s.split()
        if len(f) != 2:
            sys.exit("convert: bad line in %s: %r" % (path, line))
        vals[f[0]] = float(f[1])
    for k in ["in%d" % i for i in range(1, 9)] + ["tmp"]:
        if k not in vals:
            sys.exit("convert: %s has no input %s" % (path, k))
    return vals


def schedule(program):
    """Expected tester.log start times (ns) of each conversion of a program, and the deck's end.
    ready rises at the READY_CYCLES-th falling edge after reset; the first conversion starts at the
    next falling edge (logged 0.2 ns after it); conversions follow back to back."""
    first_fall = T_FALL0_NS + PERIOD_NS * (int((T_RST_NS - T_FALL0_NS) // PERIOD_NS) + 1)
    t_ready = first_fall + PERIOD_NS * (READY_CYCLES - 1)
    t = t_ready + PERIOD_NS
    starts = []
    for kind, _label, _vin, _pair in program:
        starts.append(t)
        t += LEN[kind] * PERIOD_NS
    return t_ready, starts, t + 60.0


def vin_pwl(program, starts, vcm=0.6):
    """PWL of VINP and VINN: each held input is set from phase 12 of the conversion before it
    (the comparators then look at the op-amp, the pairs at their residues) with a 10 ns edge."""
    pts_p, pts_n = [(0.0, vcm + program[0][2] / 2)], [(0.0, vcm - program[0][2] / 2)]
    for j in range(1, len(program)):
        if program[j][2] == program[j - 1][2]:
            continue
        t0 = starts[j - 1] + 50.0 + 11 * PERIOD_NS
        for pts, sgn in ((pts_p, 1), (pts_n, -1)):
            pts.append((t0, vcm + sgn * program[j - 1][2] / 2))
            pts.append((t0 + 10.0, vcm + sgn * program[j][2] / 2))

    def fmt(pts):
        return " ".join("%.3fn %.6f" % p for p in pts)
    return fmt(pts_p), fmt(pts_n)


DECK = """* convert deck {name}: whole converter on transistors, corner {corner}
.include {header}
.include {netlist}
.include {root}/cells/cyclic_adc.sp
* gear integration (the trapezoidal rule rang on the stiff cap_cmim series nodes); trtol back to 7
* (ngspice lowers it to 1 when XSPICE bridges are present, which doubles the Newton iterations of
* the transistor part for no accuracy these decks need)
.option method=gear reltol=1e-3 xtrtol=7

* supply: ramp to VDD in 1 us, then VDD plus the ripple source (0 V unless the deck adds a
* ripple), through 0.5 ohm
vsup vsrc0 0 pwl(0 0 1u {vdd})
vrip vsrc vsrc0 pwl({ripple})
rsup vsrc vdd 0.5
* bench reference, 50 ohm per pin
vrp refp_s 0 0.85
vrn refn_s 0 0.35
rrp refp_s refp 50
rrn refn_s refn 50
* held inputs, 5 kohm per side
vip vinp_s 0 pwl({pwlp})
vin vinn_s 0 pwl({pwln})
rip vinp_s vinp 5k
rin vinn_s vinn 5k
* 10 MHz bench clock, 1 ns edges, 50 ohm
vck clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rck clk_s clk 50
* tester reset (a logic pin of the sequencer)
vrst rstn 0 pwl(0 0 {trst}n 0 {trst1}n {vdd})

xadc vdd 0 vinp vinn refp refn clk trk sel msel nfrc fh_n fm_n dh dm cyclic_adc

* time grid (a source on its own node, joined to nothing of the circuit): breakpoints every
* 0.25 ns for 5 ns after each clock edge, where the phase edges, the boosted gates and the strobes
* switch. Without it Newton stopped there with "timestep too small" (doc/design-notes.md).
vgrid grid 0 pwl(0n 0 0.25n 0.001 0.5n 0 0.75n 0.001 1n 0 1.25n 0.001 1.5n 0 1.75n 0.001 2n 0 2.25n 0.001 2.5n 0 2.75n 0.001 3n 0 3.25n 0.001 3.5n 0 3.75n 0.001 4n 0 4.25n 0.001 4.5n 0 4.75n 0.001 5n 0 50n 0.001 50.25n 0 50.5n 0.001 50.75n 0 51n 0.001 51.25n 0 51.5n 0.001 51.75n 0 52n 0.001 52.25n 0 52.5n 0.001 52.75n 0 53n 0.001 53.25n 0 53.5n 0.001 53.75n 0 54n 0.001 54.25n 0 54.5n 0.001 54.75n 0 55n 0.001 100n 0) r=0
rgrid grid 0 1meg

* the sequencer and the tester, in Icarus through d_cosim; bridges at the corner's VDD
abr_in [clk rstn dh dm] [d_clk d_rstn d_dh d_dm] bridge_in
.model bridge_in adc_bridge in_low={vhalf} in_high={vhalf} rise_delay=1p fall_delay=1p
aseq [d_clk d_rstn d_dh d_dm] [d_trk d_sel d_msel d_nfrc d_fhn d_fmn d_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["tester.vvp"] delay=0.3n
abr_out [d_trk d_sel d_msel d_nfrc d_fhn d_fmn d_ready] [trk sel msel nfrc fh_n fm_n ready] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

.control
set num_threads=1
save i(vsup) v(refp) v(refn) v(ready)
tran 1n {tstop}n
let iavg = 0
let vrefp = 0
let vrpins = v(refp) - v(refn)
meas tran iavg avg i(vsup) from={m0}n to={m1}n
meas tran vrefp avg vrpins from={m0}n to={m1}n
echo "deck_idd_ua $&iavg"
echo "deck_vref_v $&vrefp"
.endc
.end
"""


def build_tester(rundir):
    """The sequencer inside the tester, built from source for this run, with the product's
    power-up wait (the schedule here must use the same count)."""
    rtl = (ROOT / "rtl/sequencer.sv").read_text()
    m = re.search(r"parameter\s+int\s+unsigned\s+READY_CYCLES\s*=\s*(\d+)", rtl)
    if not m or int(m.group(1)) != READY_CYCLES:
        sys.exit("adcrun: READY_CYCLES here (%d) differs from rtl/sequencer.sv (%s)"
                 % (READY_CYCLES, m.group(1) if m else "not found"))
    vvp = pathlib.Path(rundir) / "tester.vvp"
    subprocess.run(["iverilog", "-g2012", "-Ptester_top.READY_CYCLES=%d" % READY_CYCLES,
                    "-o", str(vvp), str(ROOT / "benches/tester_top.sv"),
                    str(ROOT / "rtl/sequencer.sv")], check=True)
    return vvp


def start_deck(rundir, name, prog, vvp, ripple="0 0"):
    """Writes deck NAME (program prog: (kind, label, vin, pair-or-None) tuples) and starts ngspice.
    Returns (process, log file, start time, plan)."""
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    d = pathlib.Path(rundir) / name
    d.mkdir(exist_ok=True)
    (d / "tester.vvp").write_bytes(vvp.read_bytes())
    lines = ["%s %s%s" % (k, lb, "" if pair is None else " " + pair) for k, lb, _v, pair in prog]
    (d / "tester.prog").write_text("\n".join(lines) + "\n")
    t_ready, starts, tstop = schedule(prog)
    pwlp, pwln = vin_pwl(prog, starts)
    # current and reference measured over the conversions after the first (dummy) one
    m0, m1 = starts[1] + 50.0, tstop - 60.0
    (d / "run.sp").write_text(DECK.format(
        name=name, corner=corner, header=env("SIGNOFF_HEADER"), netlist=env("SIGNOFF_NETLIST"),
        root=ROOT, vdd=vdd, vhalf=vdd / 2, pwlp=pwlp, pwln=pwln, ripple=ripple,
        trst=T_RST_NS, trst1=T_RST_NS + 1, tstop="%.1f" % tstop, m0="%.1f" % m0, m1="%.1f" % m1))
    log = open(d / "run.log", "w")
    p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    return p, log, time.time(), (t_ready, starts, prog)


def wait_decks(rundir, procs, what):
    """Waits for every deck; prints wall times; exits non-zero if any simulation failed."""
    failed = []
    for name, (p, log, t0, _plan) in procs.items():
        try:
            rc = p.wait(timeout=DECK_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            p.kill()
            rc = "timeout"
        log.close()
        text = (pathlib.Path(rundir) / name / "run.log").read_text(errors="replace")
        print("%s deck %s wall time %.0f s" % (what, name, time.time() - t0))
        if rc != 0 or "deck_idd_ua" not in text:
            failed.append("%s (exit %s)" % (name, rc))
        for line in text.splitlines():
            if line.startswith(("Error", "error")) or "simulation(s) aborted" in line:
                failed.append("%s: %s" % (name, line.strip()))
    if failed:
        sys.exit("%s: simulation failed: %s" % (what, "; ".join(failed)))


def check_schedule(rundir, name, plan):
    """Start times in tester.log against the plan; returns the deck's records."""
    _t_ready, starts, prog = plan
    d = pathlib.Path(rundir) / name
    log = (d / "tester.log").read_text().split("\n")
    got = [float(l.split()[-1]) for l in log if l.startswith("start ")]
    want = []
    for (kind, _l, _v, _p), t in zip(prog, starts):
        want.append(t + 0.2)
        if kind == "tp":
            want.append(t + 0.2 + 31 * PERIOD_NS)
    if len(got) != len(want) or any(abs(a - b) > 2.0 for a, b in zip(got, want)):
        sys.exit("deck %s ran off its schedule: started %s, planned %s" % (name, got, want))
    recs = cf.parse_records((d / "tester.rec").read_text())
    if len(recs) != len(want):
        sys.exit("deck %s recorded %d conversions, not %d" % (name, len(recs), len(want)))
    return recs


def deck_figure(rundir, name, key):
    """A value the deck echoed as 'KEY value'."""
    for line in (pathlib.Path(rundir) / name / "run.log").read_text().splitlines():
        f = line.split()
        if len(f) == 2 and f[0] == key:
            return float(f[1])
    sys.exit("deck %s printed no %s" % (name, key))


def rec_line(r):
    return "%s %s %s %s %s" % (r["mode"], r["label"], r["pair"], r["force"], " ".join(r["bits"]))
