# -----------------------------------------------------------------------------
# test_ring_measure.py  edges, figures and inputs of the ring bench
# -----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ring  # noqa: E402

VDD = 1.8


def square(freq, duty, t_end, delay=0.13e-9, step=2e-12):
    """A clock with finite edges: 40 ps ramps, high for duty of each period."""
    t = np.arange(0, t_end, step)
    ph = ((t - delay) * freq) % 1.0
    tr = 40e-12 * freq
    hi = duty / 100.0
    v = np.where(ph < tr, ph / tr,
                 np.where(ph < hi, 1.0, np.where(ph < hi + tr, 1.0 - (ph - hi) / tr, 0.0)))
    return t, VDD * v


def table(f_mid, kappa_pct_v=20.0, curve=0.0):
    """f[vctl][code] from f at 0.9 V, a chord kappa and a bow of the curve."""
    out = {}
    for v in ring.VCTLS:
        x = v - ring.VCTL_MID
        out[v] = {c: fm * (1 + kappa_pct_v / 100 * x + curve * (x * x - 0.08))
                  for c, fm in f_mid.items()}
    return out


class Edges(unittest.TestCase):
    def test_known_frequency_and_duty(self):
        t, v = square(1.2e9, 47.0, 12e-9)
        f, duty, _, _ = ring.frequency_duty(t, v, VDD / 2, 1e-9, 11e-9)
        self.assertAlmostEqual(f / 1.2e9, 1.0, places=4)
        self.assertAlmostEqual(duty, 47.0, places=1)

    def test_swapped_edges_read_as_complement(self):
        t, v = square(0.6e9, 40.0, 20e-9)
        _, duty, _, _ = ring.frequency_duty(t, VDD - v, VDD / 2, 1e-9, 19e-9)
        self.assertAlmostEqual(duty, 60.0, places=1)

    def test_too_few_cycles_fail(self):
        t, v = square(0.3e9, 50.0, 12e-9)
        with self.assertRaises(ring.MeasureError):
            ring.frequency_duty(t, v, VDD / 2, 1e-9, 11e-9)

    def test_flat_output_fails(self):
        t = np.linspace(0, 10e-9, 1000)
        with self.assertRaises(ring.MeasureError):
            ring.frequency_duty(t, np.zeros_like(t), VDD / 2, 0, 10e-9)

    def test_supply_current(self):
        t = np.linspace(0, 1e-9, 101)
        i = -2e-3 * np.ones_like(t)
        self.assertAlmostEqual(ring.mean_current(t, i, 0.2e-9, 0.8e-9), 2e-3, places=9)


class Figures(unittest.TestCase):
    def setUp(self):
        self.codes = list(range(8))
        self.mid = {c: 600.0 + 20.0 * c for c in self.codes}

    def test_overlap_known(self):
        f = table(self.mid, kappa_pct_v=20.0)
        # f(c,1.3) - f(c+1,0.5) = 0.08 f(c) + 0.08 f(c+1) - 20 over a 20 MHz step
        c = 0
        want = (0.08 * self.mid[c] + 0.08 * self.mid[c + 1] - 20.0) / 20.0
        got = ring.overlap_steps(f, self.codes)
        self.assertAlmostEqual(got, want, places=6)

    def test_overlap_non_monotonic(self):
        mid = dict(self.mid)
        mid[4] = mid[3] - 1.0
        self.assertEqual(ring.overlap_steps(table(mid), self.codes), -99.0)

    def test_kappa_chord_and_local(self):
        chord, local = ring.kappa(table(self.mid, 20.0), self.codes)
        for c in self.codes:
            self.assertAlmostEqual(chord[c], 20.0, places=9)
            for x in local[c]:
                self.assertAlmostEqual(x, 20.0, places=9)

    def test_kappa_local_follows_curve(self):
        _, local = ring.kappa(table(self.mid, 20.0, curve=0.5), self.codes)
        self.assertLess(local[0][0], local[0][-1])

    def test_spread_both_orders(self):
        self.assertEqual(ring.spread([100.0, 104.0]), ring.spread([104.0, 100.0]))
        slow, fast = ring.spread([104.0, 100.0, 102.0])
        self.assertAlmostEqual(slow, 4.0 / 104.0, places=12)
        self.assertAlmostEqual(fast, 0.04, places=12)

    def test_spread_rejects_zero(self):
        with self.assertRaises(ring.MeasureError):
            ring.spread([0.0, 100.0])

    def test_interpolate_codes(self):
        got = ring.interpolate_codes({0: 0.02, 10: 0.04}, [0, 5, 10])
        self.assertAlmostEqual(got[5], 0.03, places=12)

    def test_hold_margin_known(self):
        f = table(self.mid, 20.0)
        zero = {c: 0.0 for c in self.codes}
        # park at 0.9 V: reach 8 % either way less half of a 20 MHz step at code 0 (600 MHz)
        want = 100.0 * (0.08 - 10.0 / self.mid[0])
        self.assertAlmostEqual(ring.hold_margin(f, self.codes, 0.9, zero, zero), want, places=6)

    def test_hold_margin_picks_worst_side(self):
        f = table(self.mid, 20.0)
        zero = {c: 0.0 for c in self.codes}
        slow = {c: (0.03 if c == 2 else 0.0) for c in self.codes}
        fast = {c: (0.03 if c == 5 else 0.0) for c in self.codes}
        # code 2 loses 3 % upwards, code 5 3 % downwards; each is then the worst
        a = ring.hold_margin(f, self.codes, 0.9, slow, zero)
        b = ring.hold_margin(f, self.codes, 0.9, zero, fast)
        self.assertAlmostEqual(a, 100.0 * (0.08 - 0.03 - 10.0 / self.mid[2]), places=6)
        self.assertAlmostEqual(b, 100.0 * (0.08 - 0.03 - 10.0 / self.mid[5]), places=6)

    def test_hold_margin_park_off_centre(self):
        f = table(self.mid, 20.0)
        zero = {c: 0.0 for c in self.codes}
        centred = ring.hold_margin(f, self.codes, 0.9, zero, zero)
        self.assertLess(ring.hold_margin(f, self.codes, 1.0, zero, zero), centred - 1.5)


class Inputs(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".dat")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_wave_reads(self):
        t, v, i = ring.read_wave(self.write("0 0 0 -1e-3\n1e-12 0.1 1e-12 -2e-3\n"))
        self.assertEqual(list(v), [0.0, 0.1])
        self.assertEqual(list(i), [-1e-3, -2e-3])

    def test_garbled_wave_fails(self):
        for text in ("0 0 0 -1e-3\n1e-12 x 1e-12 -2e-3\n", "0 0 0\n1 1 1\n", "",
                     "0 0 0 0\n0 1 0 0\n"):
            with self.assertRaises(ring.MeasureError):
                ring.read_wave(self.write(text))

    def test_missing_wave_fails(self):
        with self.assertRaises(ring.MeasureError):
            ring.read_wave("/nonexistent/ring.dat")

    def test_values(self):
        got = ring.read_values(self.write("ib_op = -4.0e-05\nvpark_op = 9.0e-01\n"))
        self.assertEqual(got, {"ib_op": -4e-5, "vpark_op": 0.9})
        with self.assertRaises(ring.MeasureError):
            ring.read_values(self.write("ib_op = -4.0e-05\nnonsense\n"))

    def test_header_override(self):
        path = self.write("* h\n.lib x tt\n.temp 27\n.param vdd=1.8\n")
        text = ring.corner_header(path, 1.71, -40)
        self.assertIn(".temp -40\n", text)
        self.assertIn(".param vdd=1.71\n", text)
        self.assertNotIn(".temp 27", text)
        with self.assertRaises(ring.MeasureError):
            ring.corner_header(self.write("* h\n.param vdd=1.8\n"), 1.71, -40)


class Runs(unittest.TestCase):
    DECK = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > out.txt\n.endc\n.end\n"

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lq_ring_run_")
        self.addCleanup(shutil.rmtree, self.folder)

    def test_run_writes_its_output(self):
        ring.run_ngspice(self.folder, "d", self.DECK, ["out.txt"])
        self.assertTrue(os.path.exists(os.path.join(self.folder, "out.txt")))

    def test_missing_output_fails(self):
        with self.assertRaises(ring.MeasureError):
            ring.run_ngspice(self.folder, "d", self.DECK, ["out.txt", "never.dat"])

    def test_failed_run_fails(self):
        with self.assertRaises(ring.MeasureError):
            ring.run_ngspice(self.folder, "d", self.DECK.replace("r2 b 0 1k", "r2 b 0 xyz"),
                             ["out.txt"])

if __name__ == "__main__":
    unittest.main()
