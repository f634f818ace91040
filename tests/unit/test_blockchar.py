# -----------------------------------------------------------------------------
# test_blockchar.py  measures and inputs of the block tables
# -----------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blockchar as bc  # noqa: E402

VDD   = 1.8
LEVEL = VDD / 2


def edges_wave(t, rises, width, ramp=40e-12):
    """Pulses of a given width whose rising 50 % points fall at `rises`, with linear ramps."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - ramp / 2)) / ramp, 0, 1)
        down = np.clip((t - (r + width - ramp / 2)) / ramp, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return v


def box(t, start, stop, amplitude):
    return np.where((t >= start) & (t < stop), amplitude, 0.0)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_times(self):
        t = np.arange(0, 10e-9, 1e-12)
        v = edges_wave(t, [2e-9, 6e-9], 1e-9)
        np.testing.assert_allclose(bc.crossings(t, v, LEVEL), [2e-9, 6e-9], atol=1e-13)
        np.testing.assert_allclose(bc.crossings(t, v, LEVEL, rising=False), [3e-9, 7e-9], atol=1e-13)

    def test_pulse_widths_and_reset_delay_either_side(self):
        t = np.arange(0, 60e-9, 1e-12)
        long = edges_wave(t, [30e-9, 50e-9], 400e-12)
        short = edges_wave(t, [30.3e-9, 50.3e-9], 150e-12)
        np.testing.assert_allclose(bc.pulse_widths(t, short, LEVEL, 25e-9), [150e-12] * 2, atol=1e-14)
        self.assertAlmostEqual(bc.reset_delay(t, long, short, LEVEL, 25e-9), 150e-12, delta=1e-14)
        self.assertAlmostEqual(bc.reset_delay(t, short, long, LEVEL, 25e-9), 150e-12, delta=1e-14)

    def test_no_pulse_fails(self):
        t = np.arange(0, 10e-9, 1e-12)
        with self.assertRaises(bc.CharError):
            bc.pulse_widths(t, np.zeros_like(t), LEVEL, 0)


class Charge(unittest.TestCase):
    def test_integral_of_a_box_and_a_window_outside(self):
        t = np.arange(0, 20e-9, 5e-12)
        i = box(t, 5e-9, 6e-9, 100e-6)
        self.assertAlmostEqual(bc.integral(t, i, 0, 20e-9 - 5e-12) * 1e15, 100.0, delta=0.6)
        with self.assertRaises(bc.CharError):
            bc.integral(t, i, 1e-9, 25e-9)

    def test_cycle_charges_follow_offset_and_sign(self):
        t = np.arange(0, 80e-9, 1e-12)
        ref_times = [30e-9, 50e-9]
        offsets = [200e-12, -500e-12]              # fb after ref, then fb before ref
        ref_delay, fb_delay = 100e-12, 60e-12
        refs = edges_wave(t, [r + ref_delay for r in ref_times], 5e-9)
        fbs = edges_wave(t, [r + ref_delay + o for r, o in zip(ref_times, offsets)], 5e-9)
        i = (box(t, 30.1e-9, 30.3e-9, 100e-6)        # up for 200 ps
             - box(t, 49.6e-9, 50.1e-9, 80e-6))      # dn for 500 ps at 80 uA
        rows = bc.cycle_charges(t, i, refs, fbs, ref_times, offsets, LEVEL)
        (n1, r1, q1), (n2, r2, q2) = rows
        self.assertAlmostEqual(r1, 200e-12, delta=1e-13)
        self.assertAlmostEqual(r2, -500e-12, delta=1e-13)
        self.assertAlmostEqual(q1 * 1e15, 20.0, delta=0.2)
        self.assertAlmostEqual(q2 * 1e15, -40.0, delta=0.2)

    def test_missing_feedback_edge_fails(self):
        t = np.arange(0, 80e-9, 1e-12)
        refs = edges_wave(t, [30.1e-9], 5e-9)
        with self.assertRaises(bc.CharError):
            bc.cycle_charges(t, np.zeros_like(t), refs, np.zeros_like(t), [30e-9], [0.0], LEVEL)

    def test_gain_slope_and_its_span(self):
        offsets = np.array([-500, -200, -50, 0, 50, 200, 500]) * 1e-12
        charges = 100e-6 * offsets + 20e-15 * (np.abs(offsets) > 300e-12)
        self.assertAlmostEqual(bc.chord_gain(offsets, charges, 200e-12) / 100e-6, 1.0, places=6)
        with self.assertRaises(bc.CharError):
            bc.chord_gain(offsets[3:], charges[3:], 200e-12)

    def test_schedule_places_flop_offsets(self):
        refs, fbs = bc.offset_schedule(110e-12, 66e-12)
        self.assertEqual(len(refs), len(bc.Q_OFFSETS))
        for k, (r, o) in enumerate(zip(refs, bc.Q_OFFSETS)):
            at_flops = (fbs[k + 1] + 66e-12) - (r + 110e-12)
            self.assertAlmostEqual(at_flops, o * 1e-12, delta=1e-15)
        self.assertTrue(all(b - a > 15e-9 for a, b in zip(fbs, fbs[1:])))


class Capacitance(unittest.TestCase):
    def test_ramp_gives_c_and_drops_a_steady_current(self):
        t = np.linspace(0, 100e-9, 10001)
        c, leak, dv = 1.2e-12, 3e-9, 0.1
        slope = np.where((t >= 20e-9) & (t < 60e-9), dv / 40e-9, 0.0)
        i = c * slope + leak
        self.assertAlmostEqual(bc.ramp_capacitance(t, i, 20e-9, 60e-9, 100e-9, dv) * 1e12,
                               1.2, delta=0.01)

    def test_unequal_hold_fails(self):
        t = np.arange(0, 100e-9, 10e-12)
        with self.assertRaises(bc.CharError):
            bc.ramp_capacitance(t, np.zeros_like(t), 20e-9, 60e-9, 80e-9, 0.1)


class Delays(unittest.TestCase):
    def test_stage_delays_walk_back_from_the_last_output(self):
        period = 1e-9
        osc = np.arange(0, 40e-9, period)
        ck = osc + 150e-12
        i = ck[::2] + 100e-12                       # every other clock edge
        itap = i + 30e-12
        fb = itap[::6] + 200e-12
        fbs = fb + 60e-12
        chain = [("osc", osc), ("ck", ck), ("i", i), ("itap", itap), ("fb", fb), ("fbs", fbs)]
        parts, total = bc.stage_delays(chain, 39e-9)
        np.testing.assert_allclose(list(parts.values()),
                                   [150e-12, 100e-12, 30e-12, 200e-12, 60e-12], atol=1e-15)
        self.assertAlmostEqual(total, 540e-12, delta=1e-15)

    def test_missing_stage_edge_fails(self):
        chain = [("osc", np.array([5e-9])), ("fbs", np.array([1e-9]))]
        with self.assertRaises(bc.CharError):
            bc.stage_delays(chain, 10e-9)


class Files(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_wrdata_pairs(self):
        path = self.write("ok.txt", "0 1 0 2\n1e-9 3 1e-9 4\n")
        t, (a, b) = bc.read_data(path, 2)
        np.testing.assert_allclose(a, [1, 3])
        np.testing.assert_allclose(b, [2, 4])

    def test_missing_garbled_and_short_files_fail(self):
        with self.assertRaises(bc.CharError):
            bc.read_data(os.path.join(self.dir, "none.txt"), 2)
        with self.assertRaises(bc.CharError):
            bc.read_data(self.write("bad.txt", "0 1 0 x\n1 2 1 3\n"), 2)
        with self.assertRaises(bc.CharError):
            bc.read_data(self.write("odd.txt", "0 1 0\n1 2 1\n"), 2)
        with self.assertRaises(bc.CharError):
            bc.read_data(self.write("rows.txt", "0 1 0 2\n1 3 1 4\n"), 2, rows=3)

    def test_print_values(self):
        path = self.write("p.txt", "r_ohm = 1.2e+04\nc1_f = 3.5e-11\n")
        self.assertEqual(bc.read_print(path, ("r_ohm", "c1_f")), {"r_ohm": 1.2e4, "c1_f": 3.5e-11})
        with self.assertRaises(bc.CharError):
            bc.read_print(path, ("r_ohm", "c2_f"))
        with self.assertRaises(bc.CharError):
            bc.read_print(self.write("g.txt", "r_ohm = twelve\n"), ("r_ohm",))


class Stair(unittest.TestCase):
    def test_states_move_vctl_one_step_at_most(self):
        states = bc.dc_states()
        self.assertEqual(len(states), len(bc.TRIMS) * len(bc.VCTL_TABLE))
        steps = [abs(b[1] - a[1]) for a, b in zip(states, states[1:])]
        self.assertLessEqual(max(steps), 0.1 + 1e-9)

    def test_stair_holds_each_level(self):
        text = bc.stair([0.5, 0.7], 80e-9)
        self.assertEqual(text, "PWL(0 0.5 8.000000e-08 0.5 8.100000e-08 0.7 1.600000e-07 0.7)")


if __name__ == "__main__":
    unittest.main()
