"""Tests of the decision bench's comparison and record reading (benches/decision_post.py): known
answers, a mismatch in each direction, garbled inputs."""
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decision_post as dp  # noqa: E402

VDD = 1.2
# DAC select levels (up1, dn1, up2, dn2) for each decision value
LEVELS = {1: (1, 0, 1, 0), 0: (1, 0, 0, 1), -1: (0, 1, 0, 1)}
CODE = {1: "11", 0: "01", -1: "00"}


def waves(t0, first, decs, dac_decs=None):
    """Sampled select waveforms of one conversion logged at t0 (ns): in amplify phase 10+k the
    pair p(k) shows DAC value dac_decs[k-1] (default: decs)."""
    dac_decs = dac_decs or decs
    t = [0.0]
    cols = {c: [0.0] for c in dp.COLS}
    for k in range(1, 10):
        pair = first if k % 2 == 1 else ("B" if first == "A" else "A")
        p = pair.lower()
        other = "b" if p == "a" else "a"
        start = (t0 - 0.2 + 50.0 + (9 + k) * 100.0 + 5.0) * 1e-9
        lv = LEVELS[dac_decs[k - 1]]
        t.append(start)
        for c in dp.COLS:
            v = 0.0
            if c == "amp" + p:
                v = VDD
            for name, bit in zip(("up%s1", "dn%s1", "up%s2", "dn%s2"), lv):
                if c == name % p and bit:
                    v = VDD
            cols[c].append(v)
        del other
    t.append(t[-1] + 200e-9)
    for c in dp.COLS:
        cols[c].append(0.0)
    return t, cols


def record(label, first, decs):
    return {"mode": "cv", "label": label, "pair": first, "force": "-",
            "bits": [CODE[d] for d in decs] + ["01"]}


class Compare(unittest.TestCase):
    decs = [1, 0, -1, 0, 1, 1, -1, 0, 0]

    def test_equal(self):
        t, cols = waves(800.2, "A", self.decs)
        checked, mism, zeros = dp.compare(t, cols, [800.2], [record("x", "A", self.decs)], VDD)
        self.assertEqual((checked, mism, zeros), (9, 0, 4))

    def test_mismatch_both_directions(self):
        for used in ([0] + self.decs[1:], [self.decs[0]] + [1] + self.decs[2:]):
            t, cols = waves(800.2, "B", self.decs, used)
            _c, mism, _z = dp.compare(t, cols, [800.2], [record("x", "B", self.decs)], VDD)
            self.assertEqual(mism, 1)
        # a recorded +1 against a used -1, and the reverse
        for rec, used in ((1, -1), (-1, 1)):
            d = [rec] + self.decs[1:]
            u = [used] + self.decs[1:]
            t, cols = waves(800.2, "A", d, u)
            _c, mism, _z = dp.compare(t, cols, [800.2], [record("x", "A", d)], VDD)
            self.assertEqual(mism, 1)

    def test_wrong_pair_fails(self):
        t, cols = waves(800.2, "A", self.decs)
        with self.assertRaises(ValueError):
            dp.compare(t, cols, [800.2], [record("x", "B", self.decs)], VDD)

    def test_counts_must_agree(self):
        t, cols = waves(800.2, "A", self.decs)
        with self.assertRaises(ValueError):
            dp.compare(t, cols, [800.2, 2800.2], [record("x", "A", self.decs)], VDD)

    def test_garbled_wrdata(self):
        with tempfile.TemporaryDirectory() as d:
            f = pathlib.Path(d) / "x.dat"
            f.write_text("0 1 2\n")
            with self.assertRaises(ValueError):
                dp.read_wrdata(f)
            f.write_text("")
            with self.assertRaises(ValueError):
                dp.read_wrdata(f)

    def test_at_outside(self):
        with self.assertRaises(ValueError):
            dp.at([0.0, 1.0], [0.0, 1.0], 2.0)
        self.assertEqual(dp.at([0.0, 1.0, 2.0], [5.0, 6.0, 7.0], 1.5), 6.0)


class Records(unittest.TestCase):
    good = ("# comment\n"
            "cv in1 A - 11 01 00 01 01 01 01 01 01 01\n"
            "tm t B +1 " + " ".join(["11"] + ["01"] * 20) + "\n")

    def test_parse(self):
        r = dp.parse_records(self.good)
        self.assertEqual(len(r), 2)
        self.assertEqual([dp.decision(c) for c in r[0]["bits"][:3]], [1, 0, -1])
        self.assertEqual((r[1]["pair"], r[1]["force"]), ("B", "+1"))

    def test_garbled(self):
        for bad in ("cv in1 A - 11 01\n",
                    "cv in1 C - " + " ".join(["01"] * 10) + "\n",
                    "cv in1 A - " + " ".join(["0x"] * 10) + "\n",
                    "xx in1 A - " + " ".join(["01"] * 10) + "\n"):
            with self.assertRaises(ValueError):
                dp.parse_records(bad)
        with self.assertRaises(ValueError):
            dp.decision("10")


if __name__ == "__main__":
    unittest.main()
