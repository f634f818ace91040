# -----------------------------------------------------------------------------
# test_loop_measure.py  loop bench measures, preset, creep and task graph
# -----------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop                # noqa: E402
import loopdeck as ld      # noqa: E402

sys.path.insert(0, ROOT)
from model import compare, fit, loop as model_loop   # noqa: E402

T = ld.TREF


def clock(edges, t_stop, dt=5e-12, vdd=1.8, edge=40e-12):
    """A waveform with a rising ramp of `edge` centred on each of edges, low otherwise."""
    t = np.arange(0.0, t_stop, dt)
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, np.clip((t - e) / edge + 0.5, 0, 1) * ((t - e) < T / 4) * vdd)
    return t, v


class Pairing(unittest.TestCase):
    def setUp(self):
        self.ref = 20e-9 + np.arange(30) * T
        self.offsets = np.linspace(300e-12, -20e-12, 30)
        self.t_stop = self.ref[-1] + T / 2 + 1e-9

    def test_known_offsets(self):
        pairs = ld.pair_edges(self.ref, self.ref + self.offsets, 10e-9, self.t_stop, self.t_stop)
        self.assertEqual(len(pairs), 30)
        np.testing.assert_allclose(pairs[:, 1], self.offsets, atol=1e-15)
        np.testing.assert_allclose(pairs[:, 0], self.ref)

    def test_sign_kept(self):
        pairs = ld.pair_edges(self.ref, self.ref - 1e-9, 10e-9, self.t_stop, self.t_stop)
        self.assertTrue(np.all(pairs[:, 1] < 0))

    def test_doubled_feedback_rate_fails(self):
        fb = np.sort(np.r_[self.ref, self.ref + T / 4])
        with self.assertRaises(ld.BenchError):
            ld.pair_edges(self.ref, fb, 10e-9, self.t_stop, self.t_stop)

    def test_missing_feedback_edge_fails(self):
        fb = np.delete(self.ref + 1e-9, 12)
        with self.assertRaises(ld.BenchError):
            ld.pair_edges(self.ref, fb, 10e-9, self.t_stop, self.t_stop)

    def test_truncated_run_fails(self):
        with self.assertRaises(ld.BenchError):
            ld.pair_edges(self.ref, self.ref, 10e-9, self.t_stop, 0.6 * self.t_stop)

    def test_stray_edge_before_first_period_fails(self):
        fb = np.r_[self.ref[0] - 0.7 * T, self.ref]
        with self.assertRaises(ld.BenchError):
            ld.pair_edges(self.ref, fb, 1e-9, self.t_stop, self.t_stop)

    def test_missing_reference_edge_fails(self):
        ref = np.delete(self.ref, 7)
        with self.assertRaises(ld.BenchError):
            ld.pair_edges(ref, self.ref, 10e-9, self.t_stop, self.t_stop)

    def test_edges_from_waveforms(self):
        ref = 20e-9 + np.arange(6) * T
        t, v = clock(ref + 123e-12, ref[-1] + T)
        got = ld.rising_edges(t, v, 0.9)
        np.testing.assert_allclose(got, ref + 123e-12, atol=0.2e-12)


class LockFigures(unittest.TestCase):
    def test_last_twenty_and_settle(self):
        ref = 20e-9 + np.arange(60) * T
        err = 1e-9 * np.exp(-np.arange(60) / 6.0)
        err[-20:] = np.linspace(-30e-12, 40e-12, 20)
        pairs = np.column_stack([ref, err])
        t = np.linspace(0, ref[-1] + T, 20001)
        idd = np.full_like(t, -2e-3)
        r = ld.lock_figures(pairs, t, idd, np.full_like(t, 0.9), 1.8, 10e-9)
        self.assertAlmostEqual(r["phase_err_ps"], 40.0, places=6)
        self.assertAlmostEqual(r["power_mw"], 3.6, places=6)
        self.assertAlmostEqual(r["step_ps"], 1000.0, places=6)
        first_within = ref[np.nonzero(np.abs(err) > 50e-12)[0][-1] + 1]
        self.assertAlmostEqual(r["settle_us"], (first_within - 10e-9) * 1e6, places=9)

    def test_unsettled_run(self):
        ref = 20e-9 + np.arange(30) * T
        pairs = np.column_stack([ref, np.full(30, 80e-12)])
        self.assertTrue(np.isnan(ld.settle_time(pairs)))

    def test_too_few_periods_fails(self):
        pairs = np.column_stack([20e-9 + np.arange(10) * T, np.zeros(10)])
        t = np.linspace(0, 1e-6, 101)
        with self.assertRaises(ld.BenchError):
            ld.lock_figures(pairs, t, t, t, 1.8, 10e-9)


class TenCycles(unittest.TestCase):
    """The count and the correction sign of the ten cycles on transistors."""

    def waves(self, ring_per_fb=24, i_per_fb=12, sign=1):
        fb = 20e-9 + np.arange(10) * T
        t = np.arange(0, fb[-1] + T, 2e-12)
        w = {"fbs": clock(fb, fb[-1] + T, dt=2e-12)[1]}
        w["osc"] = 0.9 + 0.9 * np.sin(2 * np.pi * ring_per_fb / T * (t - fb[0]) + 0.3)
        w["i"] = 0.9 + 0.9 * np.sin(2 * np.pi * i_per_fb / T * (t - fb[0]) + 0.3)
        bump = np.interp(t, [fb[0], fb[5], fb[-1] + T / 2], [0, 1e-3, 0])
        vc1 = 0.9 + sign * bump
        return t, w, np.column_stack([fb, np.zeros(10)]), vc1

    def test_right_count(self):
        t, w, pairs, _ = self.waves()
        ok, counts = loop.count_check(t, w, 1.8, pairs, 12)
        self.assertTrue(ok)
        self.assertEqual(counts, [(24, 12)] * 9)

    def test_wrong_ratio_fails(self):
        t, w, pairs, _ = self.waves(ring_per_fb=26, i_per_fb=13)
        self.assertFalse(loop.count_check(t, w, 1.8, pairs, 12)[0])

    def test_half_rate_ring_fails(self):
        t, w, pairs, _ = self.waves(ring_per_fb=12, i_per_fb=12)
        self.assertFalse(loop.count_check(t, w, 1.8, pairs, 12)[0])

    def test_right_sign(self):
        t, _, pairs, vc1 = self.waves()
        ok, rise, fall = loop.correction_check(t, vc1, pairs, 5)
        self.assertTrue(ok)
        self.assertGreater(rise, 0)
        self.assertLess(fall, 0)

    def test_wrong_sign_fails(self):
        t, _, pairs, vc1 = self.waves(sign=-1)
        self.assertFalse(loop.correction_check(t, vc1, pairs, 5)[0])

    def test_dead_pump_fails(self):
        t, _, pairs, vc1 = self.waves(sign=0)
        self.assertFalse(loop.correction_check(t, vc1, pairs, 5)[0])


class Preset(unittest.TestCase):
    def test_control_for_known_parabola(self):
        def f(v):
            return 1.0e9 * (1 + 0.2 * (v - 0.9) - 0.05 * (v - 0.9) ** 2)
        pts = [(v, f(v)) for v in (1.1, 0.7, 0.9)]
        v = ld.control_for(pts, f(0.95))
        self.assertAlmostEqual(v, 0.95, places=9)

    def test_control_out_of_reach_fails(self):
        pts = [(0.7, 1.00e9), (0.9, 1.01e9), (1.1, 1.02e9)]
        with self.assertRaises(ld.BenchError):
            ld.control_for(pts, 1.5e9)

    def test_window_frequencies(self):
        t = np.arange(0, 60e-9, 4e-12)
        f_true = 1.2e9
        osc = 0.9 + 0.9 * np.sin(2 * np.pi * f_true * t)
        win = ld.code_windows([5, 6], 30e-9)
        got = ld.window_frequencies(t, osc, np.full_like(t, 0.8), 1.8, win)
        for c in (5, 6):
            self.assertAlmostEqual(got[c][0] / f_true, 1.0, places=5)
            self.assertAlmostEqual(got[c][1], 0.8)

    def test_window_without_edges_fails(self):
        t = np.arange(0, 60e-9, 4e-12)
        win = ld.code_windows([5], 30e-9)
        with self.assertRaises(ld.BenchError):
            ld.window_frequencies(t, np.zeros_like(t), t, 1.8, win)


class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(ld.BenchError):
            ld.read_vectors("/nonexistent/loop.dat", ("v(a)",))

    def test_wrong_columns_fail(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "loop.dat")
            with open(p, "w") as fh:
                fh.write(" time v(b)\n" + "".join(f"{k} {k}\n" for k in range(20)))
            with self.assertRaises(ld.BenchError):
                ld.read_vectors(p, ("v(a)",))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "loop.dat")
            with open(p, "w") as fh:
                fh.write(" time v(a)\n" + "".join(f"{k} x{k}\n" for k in range(20)))
            with self.assertRaises(ld.BenchError):
                ld.read_vectors(p, ("v(a)",))

    def test_band_curve_known_and_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "ring_table.csv")
            v = [0.5, 0.7, 0.9, 1.1, 1.3]
            head = "code," + ",".join(f"f_{x:.1f}_mhz".replace(".", "p") for x in v) + ",duty_0p9_pct\n"
            with open(p, "w") as fh:
                fh.write(head)
                fh.write("7," + ",".join(f"{1000 * (1 + 0.2 * (x - 0.9)):.3f}" for x in v) + ",50\n")
            coef = ld.band_curve(d, 7)
            self.assertAlmostEqual(np.polyval(coef, 0.2) / 1.04e9, 1.0, places=6)
            with self.assertRaises(ld.BenchError):
                ld.band_curve(d, 8)
            with open(p, "a") as fh:
                fh.write("8,1,2,x,4,5,50\n")
            with self.assertRaises(ld.BenchError):
                ld.band_curve(d, 8)

    def test_delays_file(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(ld.BenchError):
                loop.delay_pairs(d)
            p = os.path.join(d, "delays.csv")
            with open(p, "w") as fh:
                fh.write("name,seconds\nfb_n12,1.0e-09\nref_refs,1.1e-10\n")
            self.assertEqual(loop.delay_pairs(d), {"fb_n12": 1.0e-9, "ref_refs": 1.1e-10})
            with open(p, "a") as fh:
                fh.write("fb_n6,one\n")
            with self.assertRaises(ld.BenchError):
                loop.delay_pairs(d)

    def test_divider_delay(self):
        pairs = {"fb_n6": 2.5e-9, "fb_n12": 2.8e-9, "ref_refs": 0.3e-9, "pfd_reset": 0.15e-9}
        self.assertAlmostEqual(loop.divider_delay(pairs, 12), 2.5e-9)
        self.assertAlmostEqual(loop.divider_delay(pairs, 6), 2.2e-9)
        with self.assertRaises(ld.BenchError):
            loop.divider_delay({"fb_n6": 2.5e-9, "ref_refs": 0.3e-9}, 12)


class Graph(unittest.TestCase):
    def test_order_and_results(self):
        seen = []

        def task(name, value):
            def run(results):
                seen.append(name)
                return value + sum(results[n] for n in needs[name])
            return run
        needs = {"a": (), "b": ("a",), "c": ("a", "b")}
        tasks = {n: (task(n, v), needs[n], 1) for n, v in (("c", 100), ("b", 10), ("a", 1))}
        got = ld.run_graph(2, tasks)
        self.assertEqual(got, {"a": 1, "b": 11, "c": 112})
        self.assertEqual(seen, ["a", "b", "c"])

    def test_wide_task_runs_alone(self):
        import threading
        lock, live, most = threading.Lock(), [0], [0]

        def task(procs):
            def run(results):
                with lock:
                    live[0] += procs
                    most[0] = max(most[0], live[0])
                threading.Event().wait(0.05)
                with lock:
                    live[0] -= procs
            return run
        tasks = {"x": (task(1), (), 1), "y": (task(1), (), 1), "wide": (task(3), (), 3),
                 "z": (task(1), (), 1)}
        ld.run_graph(3, tasks)
        self.assertEqual(most[0], 3)

    def test_unknown_need_fails(self):
        with self.assertRaises(ld.BenchError):
            ld.run_graph(2, {"a": (lambda r: 1, ("x",), 1)})

    def test_too_wide_fails(self):
        with self.assertRaises(ld.BenchError):
            ld.run_graph(2, {"a": (lambda r: 1, (), 3)})

    def test_error_raised(self):
        def bad(results):
            raise ld.BenchError("simulation failed")
        with self.assertRaises(ld.BenchError):
            ld.run_graph(2, {"a": (bad, (), 1), "b": (lambda r: 1, ("a",), 1)})


class Creep(unittest.TestCase):
    def test_period_frequencies(self):
        t = np.arange(0, 80e-9, 2e-12)
        f0, slope = 1.2e9, 1e15          # 1 MHz a ns
        osc = 0.9 + 0.9 * np.sin(2 * np.pi * (f0 * t + 0.5 * slope * t ** 2))
        got = ld.period_frequencies(t, osc, 1.8, 10e-9, 3)
        want = f0 + slope * (10e-9 + T * (np.arange(3) + 0.5))
        np.testing.assert_allclose(got, want, rtol=2e-5)

    def test_short_run_fails(self):
        t = np.arange(0, 40e-9, 2e-12)
        osc = 0.9 + 0.9 * np.sin(2 * np.pi * 1.2e9 * t)
        with self.assertRaises(ld.BenchError):
            ld.period_frequencies(t, osc, 1.8, 10e-9, 3)

    def test_ratio(self):
        t, ratio = loop.creep_ratio([1.206e9, 1.212e9, 1.218e9], 1.2e9)
        np.testing.assert_allclose(t, np.array([0.5, 1.5, 2.5]) * T)
        np.testing.assert_allclose(ratio, [1.005, 1.01, 1.015])


class CreepingModel(unittest.TestCase):
    """The model's step with its ring following a creep ratio, against transistor offsets."""

    @classmethod
    def setUpClass(cls):
        cls.fit = fit.Fit.from_folder(os.path.join(ROOT, "tests", "cases", "tables_tt"))
        cls.code, cls.itrim = 39, 9
        cls.v = cls.fit.ring.vctl_for(cls.code, 1.2e9)
        cls.t_end = model_loop.first_feedback(cls.fit, 12, cls.code, cls.v) + 0.6e-6
        cls.creep = (np.array([0.0, 0.6e-6]), np.array([1.0, 1.006]))

    def test_flat_creep_is_no_creep(self):
        t, e = model_loop.phase_step(self.fit, 12, self.code, self.itrim, self.v, 1e-9, self.t_end)
        flat = (np.array([0.0, 1e-6]), np.array([1.0, 1.0]))
        got = compare.step_error(self.fit, 12, self.code, self.itrim, self.v, 1e-9, t, e, creep=flat)
        self.assertAlmostEqual(got, 0.0, places=3)

    def test_same_creep_agrees(self):
        t, e = compare.creeping_step(self.fit, 12, self.code, self.itrim, self.v, 1e-9, self.t_end,
                                     self.creep)
        self.assertLess(np.min(e), -100e-12)
        got = compare.step_error(self.fit, 12, self.code, self.itrim, self.v, 1e-9, t, e,
                                 creep=self.creep)
        self.assertAlmostEqual(got, 0.0, places=6)
        self.assertGreater(compare.step_error(self.fit, 12, self.code, self.itrim, self.v, 1e-9,
                                              t, e), 10.0)

    def test_garbled_creep_fails(self):
        t, e = model_loop.phase_step(self.fit, 12, self.code, self.itrim, self.v, 1e-9, self.t_end)
        for bad in ((np.array([0.0, 0.0]), np.array([1.0, 1.0])),
                    (np.array([0.0, 1e-6]), np.array([1.0, -1.0])),
                    (np.array([0.0]), np.array([1.0]))):
            with self.assertRaises(fit.FitError):
                compare.step_error(self.fit, 12, self.code, self.itrim, self.v, 1e-9, t, e,
                                   creep=bad)


class PresetRounds(unittest.TestCase):
    def table(self, f_mid):
        return {(c, level): (f * (1 + {"mid": 0, "lo": -0.04, "hi": 0.04}[level]),
                             {"mid": 0.9, "lo": 0.7, "hi": 1.1}[level])
                for c, f in f_mid.items() for level in ld.PARK_LEVELS}

    def test_bracketed(self):
        table = self.table({38: 1.18e9, 39: 1.205e9, 40: 1.23e9})
        code, v, _ = ld.settle_preset("/nonexistent", [], 1.8, 1.2e9, table, [38, 39, 40])
        self.assertEqual(code, 39)
        self.assertAlmostEqual(v, 0.9 + (1.2 / 1.205 - 1) / 0.2, places=6)

    def test_next_guess(self):
        table = self.table({38: 1.21e9, 39: 1.23e9, 40: 1.25e9})
        self.assertEqual(ld.next_guess(table, [38, 39, 40], 1.2e9), 37)
        self.assertEqual(ld.next_guess(table, [38, 39, 40], 1.26e9), 41)
        self.assertIsNone(ld.next_guess(table, [38, 39, 40], 1.22e9))

    def test_no_bracket_in_the_rounds_fails(self):
        table = self.table({38: 1.21e9, 39: 1.23e9, 40: 1.25e9})
        with self.assertRaises(ld.BenchError):
            ld.settle_preset("/nonexistent", [], 1.8, 1.2e9, table, [38, 39, 40], rounds=1)


if __name__ == "__main__":
    unittest.main()
