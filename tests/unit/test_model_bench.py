# -----------------------------------------------------------------------------
# test_model_bench.py  model bench: figures and lock-time reading
# -----------------------------------------------------------------------------
import importlib.util
import os
import shutil
import tempfile
import unittest

from .test_model import ROOT, write_tables

SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


class LockTimes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lq_model_bench_")
        self.script = os.path.join(self.folder, "run_lock.py")
        self.saved = bench.LOCK_SCRIPT
        bench.LOCK_SCRIPT = self.script

    def tearDown(self):
        bench.LOCK_SCRIPT = self.saved
        shutil.rmtree(self.folder)

    def fake(self, times, code=0):
        lines = "".join(f"print('lock_us_n{n} = {t}')\n" for n, t in times.items())
        with open(self.script, "w") as handle:
            handle.write(f"import sys\n{lines}sys.exit({code})\n")

    def test_worst_in_both_orders(self):
        for times in ({6: 3.5, 7: 4, 8: 4, 9: 4, 10: 4, 11: 4, 12: 17.25},
                      {6: 17.25, 7: 4, 8: 4, 9: 4, 10: 4, 11: 4, 12: 3.5}):
            self.fake(times)
            found = bench.lock_times(self.folder)
            self.assertEqual(found, {n: float(t) for n, t in times.items()})
            self.assertEqual(max(found.values()), 17.25)

    def test_missing_ratio(self):
        self.fake({n: 4.0 for n in range(6, 12)})
        with self.assertRaises(bench.BenchError):
            bench.lock_times(self.folder)

    def test_failing_run(self):
        self.fake({n: 4.0 for n in range(6, 13)}, code=1)
        with self.assertRaises(bench.BenchError):
            bench.lock_times(self.folder)

    def test_no_script(self):
        if os.path.exists(self.script):
            os.remove(self.script)
        with self.assertRaises(bench.BenchError):
            bench.lock_times(self.folder)


class Figures(unittest.TestCase):
    def test_figures_from_tables(self):
        folder = tempfile.mkdtemp(prefix="lq_model_figures_")
        try:
            write_tables(folder, noise={"ring": 600.0, "ib": 2e-23, "cp": 4e-23, "ref": 1e-14,
                                        "kib": 1.5e13, "f_ring": 1.2e9}, drift=0.25)
            out, lines = bench.figures(folder, with_lock=False)
        finally:
            shutil.rmtree(folder)
        values = dict(out)
        self.assertLess(values["bw_min_mhz"], values["bw_max_mhz"])
        self.assertAlmostEqual(values["bw_max_mhz"], 3.0, delta=0.15)
        self.assertAlmostEqual(values["pm_min_deg"], 66.0, delta=1.5)
        self.assertTrue(0.8 < values["vctl_min_v"] < values["vctl_max_v"] < 1.0)
        self.assertGreater(values["drift_hold_margin_v"], 0.0)
        self.assertTrue(any("estimate" in line and "=" not in line for line in lines))
