# -----------------------------------------------------------------------------
# test_spur_measure.py  ripple, spur, pull-in and worst of the spur bench
# -----------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopdeck as ld      # noqa: E402
import spur                # noqa: E402

FREF = spur.FREF
T_STOP = spur.T_STOP


def run(v_lock=0.9, ripple_v=50e-6, creep_v=0.0, phase_ps_per_period=0.0, offset_v=0.0):
    """A lock point's waveforms: vctl with a 50 MHz ripple, a creep and an offset; phn in ns."""
    t = np.linspace(0, T_STOP, 250001)
    vctl = (v_lock + offset_v + ripple_v * np.cos(2 * np.pi * FREF * t + 0.4)
            + 2 * ripple_v * np.cos(4 * np.pi * FREF * t) + creep_v * t / T_STOP)
    phn = -0.03 + phase_ps_per_period * 1e-3 * t * FREF
    return t, vctl, phn


class Ripple(unittest.TestCase):
    def test_known_amplitude(self):
        t, vctl, _ = run(ripple_v=50e-6)
        tu, vu = spur.window(t, vctl, T_STOP)
        self.assertAlmostEqual(spur.ripple(tu, vu) / 50e-6, 1.0, delta=0.005)

    def test_drift_not_counted(self):
        t, vctl, _ = run(ripple_v=20e-6)
        vctl = vctl + 2e-3 * t / T_STOP
        tu, vu = spur.window(t, vctl, T_STOP)
        self.assertAlmostEqual(spur.ripple(tu, vu) / 20e-6, 1.0, delta=0.005)

    def test_second_harmonic_not_counted(self):
        t, vctl, _ = run(ripple_v=0.0)
        vctl = vctl + 1e-3 * np.cos(4 * np.pi * FREF * t)
        tu, vu = spur.window(t, vctl, T_STOP)
        self.assertLess(spur.ripple(tu, vu), 1e-6)

    def test_spur_known_answer(self):
        # beta = 300 MHz/V x 100 uV / 50 MHz = 6e-4: sideband -70.46 dBc
        self.assertAlmostEqual(spur.spur_dbc(300e6, 100e-6), 20 * math.log10(3e-4), places=9)
        self.assertAlmostEqual(spur.spur_dbc(300e6, 200e-6) - spur.spur_dbc(300e6, 100e-6),
                               20 * math.log10(2), places=9)

    def test_no_ripple_fails(self):
        with self.assertRaises(ld.BenchError):
            spur.spur_dbc(300e6, 0.0)

    def test_short_run_fails(self):
        t, vctl, _ = run()
        keep = t < 0.8 * T_STOP
        with self.assertRaises(ld.BenchError):
            spur.window(t[keep], vctl[keep], T_STOP)


class PullIn(unittest.TestCase):
    def test_locked(self):
        t, vctl, phn = run(offset_v=1e-3)
        pulled, causes, v_mean, offset = spur.lock_state(t, vctl, phn, 0.9, T_STOP)
        self.assertTrue(pulled, causes)
        self.assertAlmostEqual(v_mean, 0.901, places=5)
        self.assertAlmostEqual(offset, 0.03e-9, places=15)

    def test_control_off_lock_fails(self):
        t, vctl, phn = run(offset_v=0.03)
        pulled, causes, _, _ = spur.lock_state(t, vctl, phn, 0.9, T_STOP)
        self.assertFalse(pulled)
        self.assertIn("lock control", causes[0])

    def test_phase_drifting_fails(self):
        t, vctl, phn = run(phase_ps_per_period=5.0)
        self.assertFalse(spur.lock_state(t, vctl, phn, 0.9, T_STOP)[0])

    def test_vctl_creeping_fails(self):
        t, vctl, phn = run()
        t0 = T_STOP - spur.N_AVG / FREF
        vctl = vctl + np.clip((t - t0) / (T_STOP - t0), 0, 1) * 4e-3 - 2e-3
        pulled, causes, v_mean, _ = spur.lock_state(t, vctl, phn, 0.9, T_STOP)
        self.assertFalse(pulled)
        self.assertAlmostEqual(v_mean, 0.9, delta=0.5e-3)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(spur.worst({0.5: -80.0, 0.9: -95.0, 1.3: -60.0}), (-60.0, 1.3))
        self.assertEqual(spur.worst({1.3: -95.0, 0.9: -60.0, 0.5: -80.0}), (-60.0, 0.9))
        self.assertEqual(spur.worst({0.5: spur.UNLOCKED_DBC, 0.9: -95.0}), (spur.UNLOCKED_DBC, 0.5))

    def test_empty_fails(self):
        with self.assertRaises(ld.BenchError):
            spur.worst({})


class Files(unittest.TestCase):
    def test_missing_fails(self):
        with self.assertRaises(ld.BenchError):
            spur.read_run("/nonexistent/spur.dat")

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "spur.dat")
            with open(p, "w") as fh:
                fh.write(" time v(vctl) v(phn)\n" + "1 2\n" * 20)
            with self.assertRaises(ld.BenchError):
                spur.read_run(p)


if __name__ == "__main__":
    unittest.main()
