# -----------------------------------------------------------------------------
# test_benchenv.py  start-up file and shared runs of the benches
# -----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import benchenv  # noqa: E402


class SpiceInit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lq_spiceinit_")
        self.path = os.path.join(self.folder, ".spiceinit")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_written(self):
        benchenv.spiceinit(self.folder)
        with open(self.path) as fh:
            self.assertEqual(fh.read(), benchenv.SPICEINIT)
        self.assertIn("set ngbehavior=hsa", benchenv.SPICEINIT)

    def test_right_file_left_alone(self):
        benchenv.spiceinit(self.folder)
        inode = os.stat(self.path).st_ino
        benchenv.spiceinit(self.folder)
        self.assertEqual(os.stat(self.path).st_ino, inode)

    def test_empty_file_replaced_whole(self):
        open(self.path, "w").close()
        benchenv.spiceinit(self.folder)
        with open(self.path) as fh:
            self.assertEqual(fh.read(), benchenv.SPICEINIT)
        self.assertEqual(os.listdir(self.folder), [".spiceinit"])


NETLIST = """* The cells of bench {bench}
.subckt top a b
xin a m mid
r2 m b 1k
.ends top
.subckt mid a b
r1 a b {r}
.ends mid
.subckt spare a b
r9 a b {spare}
.ends spare
"""

DECK = """* divider
.include {net}
v1 in 0 1
xt in 0 top
.control
op
print v(xt.m) > out.txt
.endc
.end
"""


class SharedRuns(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp(prefix="lq_shared_")
        self.old = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = os.path.join(self.root, "spec", "ring", "tt")

    def tearDown(self):
        if self.old is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = self.old
        shutil.rmtree(self.root)

    def bench(self, name, r="1k", spare="5k", deck=DECK):
        folder = os.path.join(self.root, "spec", name, "tt")
        os.makedirs(folder, exist_ok=True)
        net = os.path.join(folder, "cells.spice")
        with open(net, "w") as fh:
            fh.write(NETLIST.format(bench=name, r=r, spare=spare))
        with open(os.path.join(folder, "run.sp"), "w") as fh:
            fh.write(deck.format(net=net))
        benchenv.spiceinit(folder)
        return folder

    def key(self, folder):
        with open(os.path.join(folder, "run.sp")) as fh:
            return benchenv.share_key(folder, fh.read())

    def test_key_follows_the_circuit_not_the_path(self):
        one, two = self.bench("ring"), self.bench("model", spare="7k")
        self.assertEqual(self.key(one), self.key(two))
        self.assertNotEqual(self.key(one), self.key(self.bench("loop", r="2k")))
        other = self.bench("spur", deck=DECK.replace("v1 in 0 1", "v1 in 0 1.2"))
        self.assertNotEqual(self.key(one), self.key(other))

    def test_missing_include_has_no_key(self):
        folder = self.bench("ring")
        os.remove(os.path.join(folder, "cells.spice"))
        self.assertIsNone(self.key(folder))

    def run_in(self, folder):
        log = os.path.join(folder, "run.log")
        code = benchenv.ngspice(folder, "run.sp", log, ["out.txt"], share=True)
        with open(log) as fh, open(os.path.join(folder, "out.txt")) as out:
            return code, fh.read(), out.read()

    def test_second_bench_takes_the_first_run(self):
        one, two = self.bench("ring"), self.bench("model", spare="7k")
        code1, log1, out1 = self.run_in(one)
        code2, log2, out2 = self.run_in(two)
        self.assertEqual((code1, code2), (0, 0))
        self.assertNotIn("shared run", log1)
        self.assertTrue(log2.startswith(f"* shared run: this deck ran once, in {one}"))
        self.assertEqual(out1, out2)
        self.assertIn("v(xt.m)", out1)

    def test_side_by_side_runs_once(self):
        folders = [self.bench(name) for name in ("ring", "model", "loop")]
        with ThreadPoolExecutor(3) as pool:
            done = list(pool.map(self.run_in, folders))
        shared = [log.startswith("* shared run") for _, log, _ in done]
        self.assertEqual(sorted(shared), [False, True, True])
        self.assertEqual(len({out for _, _, out in done}), 1)

    def test_kept_run_lacking_an_output_runs_again(self):
        deck = DECK.replace("print v(xt.m) > out.txt", "print v(xt.m) > out.txt\nprint v(in) > more.txt")
        one, two = self.bench("ring", deck=deck), self.bench("model", deck=deck)
        self.assertEqual(self.key(one), self.key(two))
        benchenv.ngspice(one, "run.sp", os.path.join(one, "run.log"), ["out.txt"], share=True)
        log = os.path.join(two, "run.log")
        self.assertEqual(benchenv.ngspice(two, "run.sp", log, ["out.txt", "more.txt"], share=True), 0)
        with open(log) as fh:
            self.assertNotIn("shared run", fh.read())
        self.assertTrue(os.path.exists(os.path.join(two, "more.txt")))

    def test_another_circuit_runs_again(self):
        one, two = self.bench("ring"), self.bench("loop", r="3k")
        _, _, out1 = self.run_in(one)
        _, log2, out2 = self.run_in(two)
        self.assertNotIn("shared run", log2)
        self.assertNotEqual(out1, out2)

    def test_failed_run_is_not_kept(self):
        bad = DECK.replace("xt in 0 top", "xt in 0 nosuch")
        one, two = self.bench("ring", deck=bad), self.bench("model", deck=bad)
        log = os.path.join(one, "run.log")
        self.assertNotEqual(benchenv.ngspice(one, "run.sp", log, ["out.txt"], share=True), 0)
        benchenv.ngspice(two, "run.sp", os.path.join(two, "run.log"), ["out.txt"], share=True)
        with open(os.path.join(two, "run.log")) as fh:
            self.assertNotIn("shared run", fh.read())

    def test_without_signoff_dir_nothing_is_kept(self):
        del os.environ["SIGNOFF_DIR"]
        one = self.bench("ring")
        self.run_in(one)
        self.assertFalse(os.path.exists(os.path.join(self.root, "spec", benchenv.SHARED)))


if __name__ == "__main__":
    unittest.main()
