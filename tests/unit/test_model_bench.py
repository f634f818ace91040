# -----------------------------------------------------------------------------
# test_model_bench.py  model bench: process pool, figures, failures
# -----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_model import ROOT, write_tables  # noqa: E402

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

    def test_search_failure_names_every_ratio(self):
        folder = tempfile.mkdtemp(prefix="lq_model_figures_")
        try:
            write_tables(folder)
            path = os.path.join(folder, "ring_table.csv")
            with open(path) as handle:
                header, *rows = handle.read().splitlines()
            with open(path, "w") as handle:
                handle.write(header + "\n" + "".join(
                    ",".join([row.split(",")[0]] + [f"{1.35 * float(x):.6f}"
                                                    for x in row.split(",")[1:]]) + "\n"
                    for row in rows))
            with self.assertRaisesRegex(bench.BenchError, r"ratio 12: code 0") as caught:
                bench.figures(folder, with_lock=False)
        finally:
            shutil.rmtree(folder)
        self.assertNotIn("ratio 14", str(caught.exception))


class Slots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lq_model_slots_")
        self.saved = subprocess.run
        self.running = 0
        self.most = 0
        self.lock = threading.Lock()

    def tearDown(self):
        subprocess.run = self.saved
        shutil.rmtree(self.folder)

    def wait_for(self, ready, polls=3000):
        """Poll a condition a bounded number of times; never wait without end."""
        for _ in range(polls):
            if ready():
                return
            time.sleep(0.01)
        self.fail("the threads never reached the expected state")

    def fake_run(self, args, cwd=None, hold=None):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        if hold is not None:
            hold.wait(5)
        else:
            time.sleep(0.05)
        with self.lock:
            self.running -= 1
        return args

    def test_limit_over_threads(self):
        subprocess.run = self.fake_run
        log = os.path.join(self.folder, "runs.csv")
        with bench.NgspiceSlots(2, log) as slots:
            threads = [threading.Thread(target=lambda k=k: subprocess.run(
                ["ngspice", "-b", f"d{k}.sp"], cwd=self.folder)) for k in range(6)]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        self.assertEqual(self.most, 2)
        self.assertEqual(slots.most, 2)
        self.assertIs(subprocess.run.__func__, Slots.fake_run)
        with open(log) as handle:
            self.assertEqual(len(handle.read().splitlines()), 7)

    def test_other_programs_pass(self):
        subprocess.run = self.fake_run
        hold = threading.Event()
        with bench.NgspiceSlots(1, os.path.join(self.folder, "runs.csv")):
            busy = threading.Thread(target=lambda: subprocess.run(["ngspice", "-b", "a.sp"],
                                                                  hold=hold))
            busy.start()
            self.wait_for(lambda: self.running == 1)
            self.assertEqual(subprocess.run(["python3", "x.py"]), ["python3", "x.py"])
            # returned while ngspice still holds the only slot
            self.assertTrue(busy.is_alive())
            hold.set()
            busy.join()

    def test_groups_in_order(self):
        order = []

        def fake(args, cwd=None, hold=None):
            if hold is not None:
                hold.wait(5)
            order.append(cwd)
        subprocess.run = fake
        hold = threading.Event()
        noise = os.path.join(self.folder, "noise")
        order_of_groups = [(noise,), ("pump",)]
        with bench.NgspiceSlots(1, os.path.join(self.folder, "runs.csv"), order_of_groups) as slots:
            busy = threading.Thread(target=lambda: subprocess.run(["ngspice", "a.sp"], hold=hold))
            busy.start()
            # the slot must be held before the others queue, or one of them takes it
            self.wait_for(lambda: slots.busy == 1)
            waiting = [threading.Thread(target=lambda c=c: subprocess.run(["ngspice", "b.sp"],
                                                                          cwd=c))
                       for c in ("ring", "pump", noise)]
            for k, thread in enumerate(waiting, 1):
                thread.start()
                self.wait_for(lambda k=k: len(slots.waiting) >= k)
            hold.set()
            for thread in [busy] + waiting:
                thread.join()
        self.assertEqual(order, [None, noise, "pump", "ring"])

    def test_reserve_until_first_done(self):
        subprocess.run = self.fake_run
        slots = bench.NgspiceSlots(2, os.path.join(self.folder, "runs.csv"), [("noise",)],
                                   reserve=1)

        def others():
            threads = [threading.Thread(target=lambda: subprocess.run(["ngspice", "r.sp"],
                                                                      cwd="ring"))
                       for _ in range(4)]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        with slots:
            others()
            self.assertEqual(self.most, 1)
            slots.first_done()
            others()
        self.assertEqual(self.most, 2)

    def test_reserve_counts_held_slots(self):
        subprocess.run = self.fake_run
        hold = threading.Event()
        slots = bench.NgspiceSlots(3, os.path.join(self.folder, "runs.csv"), [("noise",)],
                                   reserve=1)
        with slots:
            noise = threading.Thread(target=lambda: subprocess.run(["ngspice", "k.sp"],
                                                                   cwd="noise", hold=hold))
            noise.start()
            self.wait_for(lambda: slots.first_busy == 1)
            threads = [threading.Thread(target=lambda: subprocess.run(["ngspice", "r.sp"],
                                                                      cwd="ring"))
                       for _ in range(4)]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
            hold.set()
            noise.join()
        self.assertEqual(self.most, 3)


class Failures(unittest.TestCase):
    def test_failing_job_named(self):
        ran = []

        def broken():
            raise RuntimeError("ngspice failed on t3.sp")
        with self.assertRaisesRegex(bench.BenchError, "ring: RuntimeError: ngspice failed"):
            bench.in_parallel([("ring", broken), ("pump", lambda: ran.append(1))])
        self.assertEqual(ran, [1])

    def test_results_by_name(self):
        done = bench.in_parallel([("lpf", lambda: 3), ("delays", lambda: 4)])
        self.assertEqual({name: result for name, (result, _) in done.items()},
                         {"lpf": 3, "delays": 4})

    def run_main(self, missing):
        folder = tempfile.mkdtemp(prefix="lq_model_main_")
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_CORNER")
        saved_env = {name: os.environ.get(name) for name in names}
        saved_characterise = bench.characterise
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(folder, name), "w").close()
        os.environ.update(SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                          SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                          SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                          SIGNOFF_CORNER="tt")

        def characterise(env, tables):
            write_tables(tables, noise={"ring": 600.0, "ib": 2e-23, "cp": 4e-23, "ref": 1e-14,
                                        "kib": 1.5e13, "f_ring": 1.2e9}, drift=0.25)
            os.remove(os.path.join(tables, missing))
            return [], (40, 0.9)
        bench.characterise = characterise
        out = io.StringIO()
        try:
            with contextlib.redirect_stdout(out), self.assertRaises(SystemExit) as stop:
                bench.main()
        finally:
            bench.characterise = saved_characterise
            for name, value in saved_env.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
            shutil.rmtree(folder)
        return stop.exception.code, out.getvalue()

    def test_missing_table_prints_no_figure(self):
        for missing in ("lpf.csv", "pump_charge.csv", "noise.csv"):
            code, printed = self.run_main(missing)
            self.assertTrue(code)
            self.assertIn(missing, str(code))
            self.assertNotIn(" = ", printed)
