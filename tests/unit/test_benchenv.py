# -----------------------------------------------------------------------------
# test_benchenv.py  the benches' ngspice start-up file
# -----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest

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


class LogFaults(unittest.TestCase):
    CLEAN = ("Circuit: ring\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 100\n"
             "ngspice-45 done\n")

    def test_clean_log(self):
        self.assertEqual(benchenv.log_faults(self.CLEAN), [])

    def test_each_fault_found(self):
        for line in ("Error: no such vector v(x)", "fatal error in setup",
                     "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted",
                     "Warning: singular matrix:  check node n1", "measure: error: out of interval"):
            self.assertEqual(benchenv.log_faults(self.CLEAN + line + "\n"), [line], line)


if __name__ == "__main__":
    unittest.main()
