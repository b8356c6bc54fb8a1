"""Figures of the convert bench: ideal codes, straight-line fit, gain and offset error, records.

Product measurement code, with its tests in tests/test_convfig.py. Every function fails (raises
ValueError) on a missing or garbled input rather than returning a zero.
"""
import math
import re

NCODES = 1024
HALF = 512


def ideal_code(vin, vref):
    """Ideal code of a differential input: floor(512 (1 + vin / vref)), clamped to 0..1023."""
    if vref <= 0:
        raise ValueError("vref must be positive, got %r" % (vref,))
    return min(NCODES - 1, max(0, math.floor(HALF * (1.0 + vin / vref))))


def code_errors(vins, codes, vref):
    """Signed code - ideal code for each input."""
    if len(vins) != len(codes) or not vins:
        raise ValueError("need equal, non-empty lists of inputs and codes")
    return [c - ideal_code(v, vref) for v, c in zip(vins, codes)]


def worst_abs(values):
    """Largest magnitude of a non-empty list (the worst case, whichever its sign or position)."""
    if not values:
        raise ValueError("no values")
    return max(abs(v) for v in values)


def line_fit(vins, codes):
    """Least-squares line code = a + b * vin. Returns (a, b, residuals)."""
    n = len(vins)
    if n != len(codes) or n < 3:
        raise ValueError("a line fit needs at least three input/code pairs")
    mx = sum(vins) / n
    my = sum(codes) / n
    sxx = sum((x - mx) ** 2 for x in vins)
    if sxx <= 1e-12 * n * max(1.0, mx * mx):
        raise ValueError("inputs are all equal")
    b = sum((x - mx) * (y - my) for x, y in zip(vins, codes)) / sxx
    a = my - b * mx
    res = [y - (a + b * x) for x, y in zip(vins, codes)]
    return a, b, res


def gain_offset(vins, codes, vref):
    """Gain error (percent of the ideal slope 512/vref codes per volt) and offset error (LSB: the
    fitted code at vin = 0 minus 511.5, the centre of the ideal transfer there)."""
    a, b, _ = line_fit(vins, codes)
    ideal_slope = HALF / vref
    return 100.0 * (b / ideal_slope - 1.0), a - (HALF - 0.5)


_CODE = {"11": 1, "01": 0, "00": -1}


def parse_records(text):
    """Records of tester/weight.tcl's format: '<cv|tm> LABEL PAIR FORCE c1 .. cN'.
    Returns a list of dicts (mode, label, pair, force, bits)."""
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


def decisions(bits):
    """Decision values of a record's comparator pairs; '10' (high without low) is an error."""
    out = []
    for c in bits:
        if c not in _CODE:
            raise ValueError("impossible comparator pair %r" % (c,))
        out.append(_CODE[c])
    return out


def parse_weights(text):
    """G_A, G_B and W from tester/weight.tcl's output lines 'G_A = x', 'G_B = x', 'W = 0x...'."""
    got = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(G_A|G_B)\s*=\s*([-+0-9.eE]+)\s*", line)
        if m:
            got[m.group(1)] = float(m.group(2))
        m = re.fullmatch(r"\s*W\s*=\s*(0x[0-9A-Fa-f]{8})\s*", line)
        if m:
            got["W"] = m.group(1).lower()
    for k in ("G_A", "G_B", "W"):
        if k not in got:
            raise ValueError("weight output has no %s line" % k)
    return got["G_A"], got["G_B"], got["W"]


def parse_codes(text):
    """'code LABEL N' lines of benches/recombine_tb.sv, ending with 'done'."""
    codes = {}
    done = False
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s == "done":
            done = True
            continue
        m = re.fullmatch(r"code\s+(\S+)\s+(\d+)", s)
        if not m:
            continue
        v = int(m.group(2))
        if v > NCODES - 1:
            raise ValueError("code out of range: %r" % s)
        codes.setdefault(m.group(1), []).append(v)
    if not done:
        raise ValueError("the recombination run did not finish ('done' missing)")
    return codes


def x_value(decs, first_pair, g_a, g_b):
    """Recombined x of a decision list (architecture: MSB first, one multiply per decision):
    w = 1; x = 0; per decision i: w' = g_p(i) w; x += D_i (w - w'); w = w', where p(i) is the
    first pair for odd i and the other pair for even i."""
    if first_pair not in ("A", "B"):
        raise ValueError("first pair must be A or B, got %r" % (first_pair,))
    if not decs:
        raise ValueError("no decisions")
    for g in (g_a, g_b):
        if not 0.0 < g < 1.0:
            raise ValueError("a weight g = 1/G must lie in (0, 1), got %r" % (g,))
    g_first, g_other = (g_a, g_b) if first_pair == "A" else (g_b, g_a)
    w, x = 1.0, 0.0
    for i, d in enumerate(decs, 1):
        if d not in (-1, 0, 1):
            raise ValueError("a decision must be -1, 0 or +1, got %r" % (d,))
        w2 = (g_first if i % 2 == 1 else g_other) * w
        x += d * (w - w2)
        w = w2
    return x
