# -----------------------------------------------------------------------------
# test_measure.py  short tests of the logic bench's measurements
# -----------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, case_results, lock_time, reset_outcome  # noqa: E402

T = 20e-9


def edges(errors, start=1e-6):
    return [(start + k * T, e) for k, e in enumerate(errors)]


class LockTime(unittest.TestCase):
    def test_known_answer(self):
        pairs = edges([1e-9] * 50 + [40e-12] * 200)
        self.assertAlmostEqual(lock_time(pairs, 0.5e-6), 0.5e-6 + 50 * T, places=15)

    def test_a_late_bad_edge_moves_it(self):
        pairs = edges([1e-9] * 50 + [40e-12] * 100 + [-60e-12] + [40e-12] * 120)
        self.assertAlmostEqual(lock_time(pairs, 0.0), 1e-6 + 151 * T, places=15)

    def test_sign_does_not_matter(self):
        self.assertEqual(lock_time(edges([-1e-9] * 5 + [-30e-12] * 150), 0.0),
                         lock_time(edges([1e-9] * 5 + [30e-12] * 150), 0.0))

    def test_unpaired_edge_is_bad(self):
        pairs = edges([0.0] * 150 + [math.nan] + [0.0] * 99)
        self.assertIsNone(lock_time(pairs, 0.0))

    def test_too_short_a_hold(self):
        self.assertIsNone(lock_time(edges([1e-9] * 10 + [0.0] * 99), 0.0))
        self.assertIsNotNone(lock_time(edges([1e-9] * 10 + [0.0] * 100), 0.0))

    def test_no_edges(self):
        self.assertIsNone(lock_time([], 0.0))

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            lock_time([(1e-6, "late")], 0.0)
        with self.assertRaises(MeasureError):
            lock_time([(2e-6, 0.0), (1e-6, 0.0)], 0.0)


class Results(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".xml", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_pass_and_fail(self):
        path = self.write('<testsuites><testsuite><testcase name="a"/><testcase name="b">'
                          '<failure message="no lock"/></testcase></testsuite></testsuites>')
        self.assertEqual(case_results(path), {"a": (True, ""), "b": (False, "no lock")})

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            case_results("/nonexistent/results.xml")
        with self.assertRaises(MeasureError):
            case_results(self.write("<testsuites><testsuite"))
        with self.assertRaises(MeasureError):
            case_results(self.write("<testsuites/>"))


class Reset(unittest.TestCase):
    def test_unknown_and_unchecked(self):
        log = "checked en\nchecked b\nunknown b at 1.0 ns\nunknown b at 5.0 ns\nfinished\n"
        self.assertEqual(reset_outcome(log, ["en", "b", "lock"]), (["b"], ["lock"]))

    def test_clean(self):
        self.assertEqual(reset_outcome("checked en\nfinished\n", ["en"]), ([], []))

    def test_unfinished_or_empty_fails(self):
        with self.assertRaises(MeasureError):
            reset_outcome("checked en\n", ["en"])
        with self.assertRaises(MeasureError):
            reset_outcome("finished\n", ["en"])


if __name__ == "__main__":
    unittest.main()
