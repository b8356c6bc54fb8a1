"""Tests of the ripple bench's stimulus (benches/ripple.py): a 30 mVpp, 3 MHz square wave with
2 ns edges that starts its high half at the stated delay, zero outside its windows."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ripple  # noqa: E402


def parse(pwl):
    f = pwl.split()
    return [(float(a.rstrip("n")), float(b)) for a, b in zip(f[0::2], f[1::2])]


class RipplePwl(unittest.TestCase):
    def test_square(self):
        pts = parse(ripple.ripple_pwl([(1000.0, 2000.0, 5.0)]))
        self.assertEqual(pts[0], (0.0, 0.0))
        self.assertEqual(pts[-1][1], 0.0)
        vals = {round(v, 6) for _t, v in pts}
        self.assertEqual(vals, {0.0, 0.015, -0.015})             # 30 mVpp, not 60 or 15
        rise = [t for (t, v), (_t0, v0) in zip(pts[1:], pts) if v == 0.015 and v0 == -0.015]
        self.assertAlmostEqual(rise[0], 1007.0)                    # edge at 1005 ns, 2 ns long
        self.assertAlmostEqual(rise[1] - rise[0], 1000.0 / 3.0, places=3)   # 3 MHz
        times = [t for t, _v in pts]
        self.assertEqual(times, sorted(times))

    def test_two_delays_differ(self):
        a = parse(ripple.ripple_pwl([(1000.0, 2000.0, 0.0)]))
        b = parse(ripple.ripple_pwl([(1000.0, 2000.0, 16.7)]))
        # rising edges after the first ripple period (with no delay the window opens high)
        ra = [t for (t, v), (_t, v0) in zip(a[1:], a) if v == 0.015 and v0 == -0.015 and t > 1100]
        rb = [t for (t, v), (_t, v0) in zip(b[1:], b) if v == 0.015 and v0 == -0.015 and t > 1100]
        self.assertAlmostEqual(rb[0] - ra[0], 16.7, places=3)


    def test_abutting_windows(self):
        # the bench's windows abut: the second takes its own phase without a gap or a time step
        # that goes back
        pts = parse(ripple.ripple_pwl([(1000.0, 3000.0, 0.0), (3000.0, 5000.0, 16.7)]))
        times = [t for t, _v in pts]
        self.assertEqual(times, sorted(times))
        self.assertEqual(len(times), len(set(times)))
        rises = [t for (t, v), (_t, v0) in zip(pts[1:], pts) if v == 0.015 and v0 == -0.015]
        late = [t for t in rises if t > 3100]
        self.assertAlmostEqual((late[0] - 3000.0 - 16.7) % (1000.0 / 3.0), 2.0, places=3)


if __name__ == "__main__":
    unittest.main()
