#!/usr/bin/env python3
"""Post script of the decision bench (design-review R10): compares, at the middle of each amplify
phase, the DAC value that the amplifying pair's switches were set to with the decision the
sequencer recorded for that phase. Reads decision.dat (ngspice wrdata), tester.rec and tester.log
in $SIGNOFF_DIR; prints mismatch_count, checked_count and zero_count. Fails on a missing or
garbled file."""
import os
import pathlib
import re
import sys

COLS = ["upa1", "dna1", "upa2", "dna2", "upb1", "dnb1", "upb2", "dnb2", "ampa", "ampb"]
# (up1, dn1, up2, dn2) -> DAC value; (0, 1, 1, 0) is the impossible comparator pair, a zero
DAC = {(1, 0, 1, 0): 1, (1, 0, 0, 1): 0, (0, 1, 0, 1): -1, (0, 1, 1, 0): "10"}


CODE = {"11": 1, "01": 0, "00": -1}


def parse_records(text):
    """Records '<cv|tm> LABEL PAIR FORCE c1 .. cN' of the tester into dicts (mode, label, pair,
    force, bits); a garbled line raises ValueError."""
    recs = []
    for lineno, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        if len(f) < 5 or f[0] not in ("cv", "tm") or f[2] not in ("A", "B"):
            raise ValueError("record line %d is garbled: %r" % (lineno, line))
        if f[3] not in ("-", "-1", "0", "+1"):
            raise ValueError("record line %d has a bad force field %r" % (lineno, f[3]))
        bits = f[4:]
        want = 10 if f[0] == "cv" else 21
        if len(bits) != want:
            raise ValueError("record line %d has %d decisions, not %d" % (lineno, len(bits), want))
        for c in bits:
            if not re.fullmatch(r"[01]{2}", c):
                raise ValueError("record line %d has a bad decision %r" % (lineno, c))
        recs.append({"mode": f[0], "label": f[1], "pair": f[2], "force": f[3], "bits": bits})
    return recs


def decision(bits):
    """Decision value of one comparator pair; '10' (high without low) raises ValueError."""
    if bits not in CODE:
        raise ValueError("impossible comparator pair %r" % (bits,))
    return CODE[bits]


def read_wrdata(path):
    """wrdata columns: time value, once per vector. Returns (times, {name: values})."""
    t, cols = [], {c: [] for c in COLS}
    for line in path.read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if len(f) != 2 * len(COLS):
            raise ValueError("%s: a line with %d columns, not %d" % (path, len(f), 2 * len(COLS)))
        t.append(float(f[0]))
        for i, c in enumerate(COLS):
            cols[c].append(float(f[2 * i + 1]))
    if len(t) < 10:
        raise ValueError("%s holds no waveform" % path)
    return t, cols


def at(t, v, when):
    """Value of a sampled waveform at a time (the last sample at or before it)."""
    if when < t[0] or when > t[-1]:
        raise ValueError("time %.3g s is outside the waveform" % when)
    lo, hi = 0, len(t) - 1
    while lo < hi:
        mid = (lo + hi + 1) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid - 1
    return v[lo]


def compare(t, cols, starts, recs, vdd):
    """Returns (checked, mismatches, zeros). starts: conversion log times in ns, one per record."""
    if len(starts) != len(recs):
        raise ValueError("%d conversions started but %d recorded" % (len(starts), len(recs)))
    checked = mism = zeros = 0
    for t0, r in zip(starts, recs):
        bits = r["bits"]
        for k in range(1, 10):                      # D1..D9 drive an amplification
            pair = r["pair"] if k % 2 == 1 else ("B" if r["pair"] == "A" else "A")
            p = pair.lower()
            tmid = (t0 - 0.2 + 50.0 + (9 + k) * 100.0 + 60.0) * 1e-9
            lv = tuple(int(at(t, cols[n], tmid) > vdd / 2)
                       for n in ("up%s1" % p, "dn%s1" % p, "up%s2" % p, "dn%s2" % p))
            other = "b" if p == "a" else "a"
            if at(t, cols["amp" + p], tmid) < vdd / 2 or at(t, cols["amp" + other], tmid) > vdd / 2:
                raise ValueError("phase %d after %.1f ns: pair %s is not the amplifying one"
                                 % (10 + k, t0, pair))
            used = DAC.get(lv, "bad")
            rec = bits[k - 1]
            recorded = "10" if rec == "10" else decision(rec)
            checked += 1
            if used != recorded:
                mism += 1
                print("mismatch: conversion %s decision %d recorded %s, DAC used %s (%s)"
                      % (r["label"], k, recorded, used, lv))
            if recorded == 0:
                zeros += 1
    return checked, mism, zeros


def main():
    d = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        sys.exit("decision_post: SIGNOFF_VDD is not set")
    t, cols = read_wrdata(d / "decision.dat")
    recs = parse_records((d / "tester.rec").read_text())
    starts = [float(l.split()[-1]) for l in (d / "tester.log").read_text().splitlines()
              if l.startswith("start ")]
    checked, mism, zeros = compare(t, cols, starts, recs, vdd)
    if checked == 0:
        sys.exit("decision_post: no decision was checked")
    print("checked_count = %d" % checked)
    print("zero_count = %d" % zeros)
    print("mismatch_count = %d" % mism)


if __name__ == "__main__":
    main()
