# -----------------------------------------------------------------------------
# test_ring_start.py  ring start curve: measure, table and plant
# -----------------------------------------------------------------------------
import os
import re
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_model import ring_f, write_tables  # noqa: E402
from model import fit, plant  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blockchar  # noqa: E402

T_REF = 20e-9


# -----------------------------------------------------------------------------
# Measure
# -----------------------------------------------------------------------------
class Curve(unittest.TestCase):
    def edges(self, t_on, f_slow, f_fast, t_switch, t_end):
        """Rising edges at f_slow from t_on to t_switch, then at f_fast to t_end."""
        slow = np.arange(t_on, t_switch, 1.0 / f_slow)
        fast = np.arange(slow[-1] + 1.0 / f_fast, t_end, 1.0 / f_fast)
        return np.concatenate([slow, fast])

    def test_known_frequencies(self):
        edges = self.edges(0.0, 1e9, 1.2e9, 1e-6, 2e-6)
        f = blockchar.window_frequencies(edges, [0.1e-6, 1.5e-6], 0.2e-6)
        self.assertAlmostEqual(f[0] / 1e9, 1.0, places=6)
        self.assertAlmostEqual(f[1] / 1.2e9, 1.0, places=6)

    def test_curve_against_the_end(self):
        t_on = 4e-6
        edges = self.edges(t_on, 0.5e9, 1e9, t_on + 1e-6, t_on + 2.5e-6)
        t_mid, ratio = blockchar.start_curve(edges, t_on)
        self.assertEqual(len(t_mid), 25)
        self.assertAlmostEqual(t_mid[0], 0.05e-6, places=12)
        self.assertAlmostEqual(t_mid[-1], 2.45e-6, places=12)
        self.assertAlmostEqual(ratio[2], 0.5, places=3)
        self.assertAlmostEqual(ratio[20], 1.0, places=3)

    def test_slow_start_reads_slow_not_fast(self):
        t_on = 0.0
        slow_first = self.edges(t_on, 0.6e9, 1e9, t_on + 0.3e-6, t_on + 2.5e-6)
        fast_first = self.edges(t_on, 1.4e9, 1e9, t_on + 0.3e-6, t_on + 2.5e-6)
        self.assertLess(blockchar.start_curve(slow_first, t_on)[1][0], 0.61)
        self.assertGreater(blockchar.start_curve(fast_first, t_on)[1][0], 1.39)

    def test_less_than_a_cycle_a_window(self):
        edges = self.edges(0.0, 4e6, 1e9, 1e-6, 3e-6)
        f = blockchar.window_frequencies(edges, [0.3e-6, 2e-6], 0.1e-6)
        self.assertAlmostEqual(f[0] / 4e6, 1.0, places=6)
        self.assertAlmostEqual(f[1] / 1e9, 1.0, places=6)

    def test_ring_still_rising_fails(self):
        edges = self.edges(0.0, 0.5e9, 1e9, 2.2e-6, 2.5e-6)
        with self.assertRaises(blockchar.CharError) as caught:
            blockchar.start_curve(edges, 0.0)
        self.assertIn("still moving", str(caught.exception))

    def test_stopped_ring_fails(self):
        edges = self.edges(0.0, 1e9, 1e9, 1e-6, 1.2e-6)
        with self.assertRaises(blockchar.CharError):
            blockchar.start_curve(edges, 0.0)
        with self.assertRaises(blockchar.CharError):
            blockchar.window_frequencies([1e-9], [0.0], 1e-7)

    def test_bias_wait_is_the_sequencers(self):
        with open(os.path.join(ROOT, "rtl", "lq_seq.sv")) as handle:
            found = re.search(r"T_BIAS\s*=\s*11'd(\d+)", handle.read())
        self.assertIsNotNone(found, "T_BIAS not found in lq_seq.sv")
        self.assertAlmostEqual(blockchar.T_BIAS, (int(found.group(1)) + 1) * T_REF, places=12)


# -----------------------------------------------------------------------------
# Table and plant
# -----------------------------------------------------------------------------
class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lq_start_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_ratio_between_and_after(self):
        write_tables(self.folder, start=((0.5, 0.5), (1.5, 1.0)))
        start = fit.Fit.from_folder(self.folder).ring_start
        self.assertAlmostEqual(start.ratio(0.0), 0.5)
        self.assertAlmostEqual(start.ratio(1.0e-6), 0.75)
        self.assertAlmostEqual(start.ratio(9e-6), 1.0)

    def test_missing_on_use(self):
        write_tables(self.folder, start=None)
        model = fit.Fit.from_folder(self.folder)
        with self.assertRaises(fit.FitError):
            plant.Plant(model)

    def test_garbled(self):
        for rows, words in ((((0.5, 0.9), (0.5, 1.0)), "rise"), (((0.1, 0.0), (1.0, 1.0)), "positive"),
                            (((-0.1, 0.9), (1.0, 1.0)), "rise")):
            write_tables(self.folder, start=rows)
            with self.assertRaises(fit.FitError) as caught:
                fit.Fit.from_folder(self.folder)
            self.assertIn(words, str(caught.exception))

    def count(self, start_rows, t_window):
        write_tables(self.folder, start=start_rows)
        p = plant.Plant(fit.Fit.from_folder(self.folder), seed=1)
        p.apply(0.0, ring_en=1, park=1, code=40, ndiv=12)
        p.run_until(t_window)
        p.apply(t_window, pre_en=1)
        edges = [e for e in p.run_until(t_window + 32 * T_REF) if e[1] == "p"]
        return len(edges)

    def test_plant_follows_the_curve(self):
        expected = 32 * ring_f(40, 0.9) / 50e6
        slow = ((0.05, 0.5), (2.0, 0.5), (2.1, 1.0))
        self.assertLessEqual(abs(self.count(slow, 0.3e-6) - 0.5 * expected), 1.0)
        self.assertLessEqual(abs(self.count(slow, 3e-6) - expected), 1.0)


if __name__ == "__main__":
    unittest.main()
