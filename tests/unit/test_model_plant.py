# -----------------------------------------------------------------------------
# test_model_plant.py  band search rules and the logic bench's plant
# -----------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

# test_model puts the repository root on the path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_model import ring_f, write_tables  # noqa: E402
from model import fit, plant, search  # noqa: E402

T_REF = 20e-9


# -----------------------------------------------------------------------------
# Rules on counts
# -----------------------------------------------------------------------------
class Rules(unittest.TestCase):
    def test_sar_finds_the_last_slow_code(self):
        for goal in (0, 1, 500, 767, 768, 769, 1000, 5000):
            counts = [400 + 12 * c for c in range(64)]
            code = search.sar(lambda c: counts[c], goal)
            slow = [c for c in range(64) if counts[c] <= goal]
            self.assertEqual(code, slow[-1] if slow else 0)

    def test_nearest_both_orders(self):
        self.assertEqual(search.nearest(20, 760, 777, 768), 20)
        self.assertEqual(search.nearest(20, 758, 772, 768), 21)
        self.assertEqual(search.nearest(20, 761, 775, 768), 20)      # a tie keeps c
        self.assertEqual(search.nearest(63, 760, 0, 768), 63)

    def test_beyond_range(self):
        self.assertFalse(search.beyond_range(0, 770, 790, 768))
        self.assertTrue(search.beyond_range(0, 790, 810, 768))
        self.assertFalse(search.beyond_range(63, 760, 740, 768))
        self.assertTrue(search.beyond_range(63, 740, 720, 768))
        self.assertFalse(search.beyond_range(30, 100, 120, 768))

    def test_itrim_arithmetic(self):
        # 8 + itrim = 1.28 goal / (n_hi - n_lo)
        self.assertEqual(search.itrim_from_counts(768, 737, 799), 8)      # 15.85
        self.assertEqual(search.itrim_from_counts(768, 753, 784), 15)     # 31.7, clamped
        self.assertEqual(search.itrim_from_counts(768, 706, 830), 0)      # 7.9
        self.assertEqual(search.itrim_from_counts(768, 728, 808), 4)      # 12.29
        self.assertIsNone(search.itrim_from_counts(768, 770, 770))
        self.assertTrue(search.gain_held(768, 737, 799, 8))
        self.assertFalse(search.gain_held(768, 753, 784, 15))
        self.assertFalse(search.gain_held(768, 737, 799, 12))


# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------
class PlantBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="lq_plant_")
        write_tables(cls.folder)
        cls.fit = fit.Fit.from_folder(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def parked(self, code=40, faults=None, **pins):
        p = plant.Plant(self.fit, seed=1, faults=faults)
        p.apply(0.0, ring_en=1, park=1, code=code, ndiv=12, **pins)
        p.run_until(1e-6)
        return p

    def window(self, p, t):
        p.apply(t, pre_en=1)
        events = p.run_until(t + 32 * T_REF)
        p.apply(t + 32 * T_REF, pre_en=0)
        return [e for e in events if e[1] == "p"]

    def test_count_in_a_window(self):
        for code, level, pins in ((40, 0.9, {}), (40, 0.7, {"pk_lo": 1}), (12, 1.1, {"pk_hi": 1})):
            p = self.parked(code, **pins)
            edges = self.window(p, 1e-6)
            expected = 32 * ring_f(code, level) / 50e6
            self.assertLessEqual(abs(len(edges) - expected), 1.0)
            self.assertEqual(edges[-1][2], len(edges) % 16)
            held = p.run_until(2e-6)
            self.assertFalse([e for e in held if e[1] == "p"])

    def test_park_level(self):
        p = self.parked(pk_lo=1)
        self.assertAlmostEqual(p.vctl, 0.7, delta=1e-3)

    def test_ring_scale(self):
        edges = self.window(self.parked(faults={"ring_scale": 1.1}), 1e-6)
        self.assertLessEqual(abs(len(edges) - 1.1 * 32 * ring_f(40, 0.9) / 50e6), 1.0)

    def release(self, faults=None, run=6e-6):
        choice = search.choose(self.fit, 24)
        p = self.parked(choice.code, faults, itrim=choice.itrim)
        p.apply(1e-6 + 0.5e-9, park=0, rstb=1)
        events = p.run_until(1e-6 + run)
        return p, events, choice

    def test_lock_after_release(self):
        p, events, choice = self.release()
        errors = p.edge_errors()
        self.assertGreater(len(errors), 250)
        late = [e for t, e in errors if t > 4e-6]
        self.assertTrue(late and all(abs(e) <= 50e-12 for e in late))
        self.assertAlmostEqual(p.vctl, self.fit.ring.vctl_for(choice.code, 1.2e9), delta=0.01)
        times = [e[0] for e in events]
        self.assertEqual(times, sorted(times))
        refs = [e for e in events if e[1] == "ref" and e[2] == 1]
        fbs = [e for e in events if e[1] == "fb"]
        self.assertLessEqual(abs(len(refs) - len(fbs)), 2)

    def test_dead_ring(self):
        p, events, _ = self.release({"dead_ring": True}, run=1e-6)
        names = {e[1] for e in events}
        self.assertNotIn("p", names)
        self.assertNotIn("fb", names)
        self.assertEqual([e[2] for e in events if e[1] == "wide"], [1])

    def test_slip(self):
        p, events, _ = self.release({"slip_at_s": 4e-6})
        fb_times = [e[0] for e in events if e[1] == "fb"]
        gaps = [b - a for a, b in zip(fb_times, fb_times[1:]) if a > 3e-6]
        self.assertEqual(sum(1 for g in gaps if g > 1.5 * T_REF), 1)
        wide = [e for e in events if e[1] == "wide" and e[0] > 4e-6]
        self.assertTrue(wide and wide[0][2] == 1)

    def test_kick(self):
        p, _, choice = self.release(run=3e-6)
        settled = p.vctl
        q, _, _ = self.release({"kick_at_s": (4e-6 - 1e-12, 0.1)}, run=3e-6)
        q.run_until(4e-6)
        self.assertAlmostEqual(q.vctl - settled, 0.1, delta=0.02)

    def test_decisions(self):
        for faults, trim, expected in ((None, 0, 0), (None, 63, 1), (None, 64 + 63, 1),
                                       ({"stuck_dec": 0}, 63, 0), ({"stuck_dec": 1}, 0, 1)):
            p = plant.Plant(self.fit, seed=3, faults=faults)
            p.apply(1e-7, trim=trim, cmp_clk=1)
            p.apply(2e-7, cmp_clk=0)
            decisions = [e for e in p.run_until(3e-7) if e[1] == "dec"]
            self.assertEqual(len(decisions), 1)
            self.assertAlmostEqual(decisions[0][0], 1e-7 + plant.CMP_DELAY_S, places=15)
            self.assertEqual(decisions[0][2], expected)

    def test_trim_crossing_near_mid_scale(self):
        p = plant.Plant(self.fit, seed=5)
        crossing = next(t for t in range(64) if p.quad_error_deg(t) >= 0)
        self.assertLessEqual(abs(crossing - 32), math.ceil(plant.QUAD_RAW_DEG / plant.QUAD_STEP_DEG))

    def test_misuse(self):
        p = plant.Plant(self.fit)
        with self.assertRaises(ValueError):
            p.apply(0.0, bogus=1)
        with self.assertRaises(ValueError):
            plant.Plant(self.fit, faults={"bogus": 1})
        p.run_until(1e-6)
        with self.assertRaises(ValueError):
            p.apply(0.5e-6, ring_en=1)


if __name__ == "__main__":
    unittest.main()
