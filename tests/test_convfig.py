"""Tests of the convert bench's figures (benches/convfig.py): known answers, worst picked in both
orders, and garbled or missing inputs that must fail."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import convfig as cf  # noqa: E402


class IdealCode(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(cf.ideal_code(0.0, 0.5), 512)
        self.assertEqual(cf.ideal_code(-1e-6, 0.5), 511)
        self.assertEqual(cf.ideal_code(0.25, 0.5), 768)      # factor 2 in vref would give 1023
        self.assertEqual(cf.ideal_code(-0.25, 0.5), 256)     # a swapped sign would give 768
        self.assertEqual(cf.ideal_code(0.6, 0.5), 1023)
        self.assertEqual(cf.ideal_code(-0.6, 0.5), 0)

    def test_bad_vref(self):
        with self.assertRaises(ValueError):
            cf.ideal_code(0.1, 0.0)


class Errors(unittest.TestCase):
    def test_worst_both_orders(self):
        v = [-0.2, 0.1]
        c1 = [cf.ideal_code(-0.2, 0.5) + 3, cf.ideal_code(0.1, 0.5) - 1]
        c2 = [cf.ideal_code(-0.2, 0.5) - 1, cf.ideal_code(0.1, 0.5) + 3]
        self.assertEqual(cf.worst_abs(cf.code_errors(v, c1, 0.5)), 3)
        self.assertEqual(cf.worst_abs(cf.code_errors(v, c2, 0.5)), 3)
        self.assertEqual(cf.worst_abs([-5, 2]), 5)
        self.assertEqual(cf.worst_abs([2, -5]), 5)

    def test_missing(self):
        with self.assertRaises(ValueError):
            cf.code_errors([0.1], [], 0.5)
        with self.assertRaises(ValueError):
            cf.worst_abs([])


class Fit(unittest.TestCase):
    vins = [-0.4, -0.1, 0.2, 0.35]

    def test_exact_line(self):
        codes = [511.5 + 1024 * v for v in self.vins]
        g, o = cf.gain_offset(self.vins, codes, 0.5)
        self.assertAlmostEqual(g, 0.0, places=9)
        self.assertAlmostEqual(o, 0.0, places=9)
        _, _, res = cf.line_fit(self.vins, codes)
        self.assertAlmostEqual(cf.worst_abs(res), 0.0, places=9)

    def test_factor_two_and_sign(self):
        g2, _ = cf.gain_offset(self.vins, [511.5 + 2048 * v for v in self.vins], 0.5)
        self.assertAlmostEqual(g2, 100.0, places=6)
        gs, _ = cf.gain_offset(self.vins, [511.5 - 1024 * v for v in self.vins], 0.5)
        self.assertAlmostEqual(gs, -200.0, places=6)
        _, o = cf.gain_offset(self.vins, [514.5 + 1024 * v for v in self.vins], 0.5)
        self.assertAlmostEqual(o, 3.0, places=6)

    def test_residual_known(self):
        codes = [511.5 + 1024 * v for v in self.vins]
        codes[1] += 2.0
        _, _, res = cf.line_fit(self.vins, codes)
        # one point 2 LSB off: residuals sum to zero, the bent point carries the largest
        self.assertAlmostEqual(sum(res), 0.0, places=9)
        self.assertGreater(max(res), 1.0)
        self.assertEqual(res.index(max(res)), 1)

    def test_too_few(self):
        with self.assertRaises(ValueError):
            cf.line_fit([0.1, 0.2], [600, 700])
        with self.assertRaises(ValueError):
            cf.line_fit([0.1, 0.1, 0.1], [600, 601, 602])


class Records(unittest.TestCase):
    good = ("# comment\n"
            "cv in1 A - 11 01 00 01 01 01 01 01 01 01\n"
            "tm t B +1 " + " ".join(["11"] + ["01"] * 20) + "\n")

    def test_parse(self):
        r = cf.parse_records(self.good)
        self.assertEqual(len(r), 2)
        self.assertEqual(cf.decisions(r[0]["bits"])[:3], [1, 0, -1])
        self.assertEqual(r[1]["pair"], "B")

    def test_garbled(self):
        for bad in ("cv in1 A - 11 01\n",                       # wrong length
                    "cv in1 C - " + " ".join(["01"] * 10) + "\n",  # bad pair
                    "cv in1 A - " + " ".join(["0x"] * 10) + "\n",  # bad decision
                    "xx in1 A - " + " ".join(["01"] * 10) + "\n"):
            with self.assertRaises(ValueError):
                cf.parse_records(bad)
        with self.assertRaises(ValueError):
            cf.decisions(["11", "10"])

    def test_weights(self):
        g = cf.parse_weights("G_A = 1.9981\nG_B = 2.0004\nW = 0x7FF38034\n")
        self.assertEqual(g, (1.9981, 2.0004, "0x7ff38034"))
        with self.assertRaises(ValueError):
            cf.parse_weights("G_A = 1.99\nW = 0x80008000\n")

    def test_codes(self):
        c = cf.parse_codes("code in1 48\ncode in2 183\ndone\n")
        self.assertEqual(c, {"in1": [48], "in2": [183]})
        with self.assertRaises(ValueError):
            cf.parse_codes("code in1 48\n")
        with self.assertRaises(ValueError):
            cf.parse_codes("code in1 4800\ndone\n")


class XValue(unittest.TestCase):
    def test_binary(self):
        # G = 2 exactly: x = sum D_i 2^-i
        self.assertAlmostEqual(cf.x_value([1, 0, -1, 1], "A", 0.5, 0.5), 0.5 - 0.125 + 0.0625)
        self.assertAlmostEqual(cf.x_value([-1, -1], "B", 0.5, 0.5), -0.75)

    def test_pairs_alternate(self):
        # first pair A (g 0.4), then B (g 0.6): x = 1 (1 - 0.4) + 1 (0.4 - 0.24)
        self.assertAlmostEqual(cf.x_value([1, 1], "A", 0.4, 0.6), 0.76)
        # first pair B swaps them: 1 (1 - 0.6) + 1 (0.6 - 0.24)
        self.assertAlmostEqual(cf.x_value([1, 1], "B", 0.4, 0.6), 0.76)
        self.assertAlmostEqual(cf.x_value([1, 0], "B", 0.4, 0.6), 0.4)
        self.assertAlmostEqual(cf.x_value([1, 0], "A", 0.4, 0.6), 0.6)

    def test_bad(self):
        for args in (([], "A", 0.5, 0.5), ([1], "C", 0.5, 0.5), ([2], "A", 0.5, 0.5),
                     ([1], "A", 1.0, 0.5), ([1], "A", 0.5, 0.0)):
            with self.assertRaises(ValueError):
                cf.x_value(*args)


if __name__ == "__main__":
    unittest.main()
