# -----------------------------------------------------------------------------
# test_model.py  loop model: fit, filter, loop, jitter, search, comparison
# -----------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import compare, drift, edges, fit, jitter, linear, loop, search  # noqa: E402

CONTROLS = (0.5, 0.7, 0.9, 1.1, 1.3)
R_OHM    = 12.5e3
C1_F     = 35e-12
C2_F     = 1.2e-12
KAPPA    = 0.20           # 1/V at 0.9 V
BEND     = 0.05           # 1/V^2
FB_DELAY = 4e-9

trapezoid = getattr(np, "trapezoid", None) or np.trapz


def ring_f(code, v):
    """Test ring: 470 MHz at code 0, 1.95 % a code, kappa 20 %/V bending down."""
    return 470e6 * 1.0195 ** code * (1 + KAPPA * (v - 0.9) - BEND * (v - 0.9) ** 2)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def write_tables(folder, icp_ua=100.0, excess_fc=0.0, noise=None, drift=0.1,
                 start=((0.05, 1.0), (2.45, 1.0))):
    os.makedirs(folder, exist_ok=True)

    def write(name, text):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    header = "code," + ",".join(f"f_{str(v).replace('.', 'p')}_mhz" for v in CONTROLS)
    write("ring_table.csv", header + "\n" + "".join(
        f"{c}," + ",".join(f"{ring_f(c, v) / 1e6:.6f}" for v in CONTROLS) + "\n" for c in range(64)))
    write("pump_table.csv", "vctl_v,itrim,i_up_ua,i_dn_ua\n" + "".join(
        f"{v:.2f},{k},{icp_ua * (8 + k) / 16:.6f},{icp_ua * (8 + k) / 16:.6f}\n"
        for k in range(16) for v in np.arange(0.3, 1.51, 0.1)))
    offsets = (-2000, -500, -100, -20, 0, 20, 100, 500, 2000)
    write("pump_charge.csv", "itrim,vctl_v,phase_err_ps,charge_fc\n" + "".join(
        f"{k},{v},{e},{icp_ua * (8 + k) / 16 * e * 1e-3 + excess_fc:.6f}\n"
        for k in (0, 8, 15) for v in (0.5, 0.9, 1.3) for e in offsets))
    write("lpf.csv", f"r_ohm,c1_f,c2_f\n{R_OHM},{C1_F},{C2_F}\n")
    write("delays.csv", f"name,seconds\nfb_n6,{FB_DELAY}\nfb_n12,{FB_DELAY}\nref_refs,2e-10\n"
                        "pfd_reset,1.5e-10\n")
    write("corner.csv", "name,value\nvdd_v,1.8\ntemp_c,27\nvpark_v,0.9\nvpark_lo_v,0.7\n"
                        "vpark_hi_v,1.1\n")
    if start is not None:
        write("ring_start.csv", "t_us,f_ratio\n" + "".join(f"{t},{r}\n" for t, r in start))
    if drift is not None:
        rows = [f"{c},{v},{vdd},{temp},{ring_f(c, v) * (1 + drift * (vdd - 1.8)) / 1e6:.6f}\n"
                for c in (0, 32, 63) for v in (0.5, 0.9, 1.3) for vdd in (1.71, 1.89)
                for temp in (-40, 105)]
        write("ring_drift.csv", "code,vctl_v,vdd_v,temp_c,f_mhz\n" + "".join(rows))
    if noise:
        grid = np.geomspace(1e3, 100e6, 41)
        write("noise.csv", "f_hz,ring_sphi_rad2_hz,ib_ring_sin_a2_hz,cp_sin_a2_hz,ref_div_sphi_rad2_hz\n"
              + "".join(f"{f:.6e},{noise['ring'] / f ** 2:.6e},{noise['ib']:.6e},{noise['cp']:.6e},"
                        f"{noise['ref']:.6e}\n" for f in grid))
        write("noise_params.csv", f"name,value\nkvco_hz_v,2.4e8\nkib_hz_a,{noise['kib']}\n"
                                  f"f_ring_hz,{noise['f_ring']}\nr_ohm,{R_OHM}\ntemp_k,300\n")


class Tables(unittest.TestCase):
    kwargs = {}

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="lq_model_")
        write_tables(cls.folder, **cls.kwargs)
        cls.fit = fit.Fit.from_folder(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
class RingFit(Tables):
    def test_curve_and_local_slope(self):
        ring = self.fit.ring
        for code, v in ((0, 0.62), (40, 0.93), (63, 1.27)):
            self.assertAlmostEqual(ring.f(code, v) / ring_f(code, v), 1.0, places=6)
            slope = ring_f(code, 0.9) * (KAPPA - 2 * BEND * (v - 0.9))
            self.assertAlmostEqual(ring.slope(code, v) / slope, 1.0, places=4)

    def test_inverse(self):
        v = self.fit.ring.vctl_for(38, 1.0e9)
        self.assertAlmostEqual(ring_f(38, v) / 1.0e9, 1.0, places=7)

    def test_partial_table(self):
        codes = (37, 38, 39)
        table = [[ring_f(c, v) for v in CONTROLS] for c in codes]
        ring = fit.Ring(CONTROLS, table, codes)
        self.assertAlmostEqual(ring.f(38, 0.95) / self.fit.ring.f(38, 0.95), 1.0, places=9)
        self.assertAlmostEqual(ring.slope(39, 1.4) / self.fit.ring.slope(39, 1.4), 1.0, places=6)
        for ask in (lambda: ring.f(10, 0.9), lambda: ring.slope(40, 1.4),
                    lambda: ring.vctl_for(36, 1.0e9)):
            with self.assertRaises(fit.FitError):
                ask()
        with self.assertRaises(fit.FitError):
            fit.Ring(CONTROLS, table, (37, 37, 39))
        with self.assertRaises(fit.FitError):
            fit.Ring(CONTROLS, table, (37, 38))

    def test_partial_file_only_when_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            write_tables(folder)
            path = os.path.join(folder, "ring_table.csv")
            with open(path) as handle:
                lines = handle.readlines()
            with open(path, "w") as handle:
                handle.writelines([lines[0]] + lines[38:41])
            with self.assertRaises(fit.FitError):
                fit.Fit.from_folder(folder)
            self.assertEqual(fit.Fit.from_folder(folder, partial_ring=True).ring.codes,
                             [37, 38, 39])

    def test_pump_gain_and_delays(self):
        self.assertAlmostEqual(self.fit.pump.gain(0.9, 8) * 1e6, 100.0, places=3)
        self.assertAlmostEqual(self.fit.pump.gain(0.9, 0) * 1e6, 50.0, places=3)
        self.assertAlmostEqual(self.fit.pump.i_up(0.9, 15) * 1e6, 143.75, places=3)
        self.assertEqual(self.fit.delays.fb(9), FB_DELAY)
        self.assertEqual(self.fit.delays.ref, 2e-10)


# -----------------------------------------------------------------------------
# Filter between events
# -----------------------------------------------------------------------------
class FilterStep(Tables):
    def test_against_matrix_exponential(self):
        lpf = self.fit.lpf
        a = np.array([[-1 / (R_OHM * C2_F), 1 / (R_OHM * C2_F), 1 / C2_F],
                      [1 / (R_OHM * C1_F), -1 / (R_OHM * C1_F), 0.0],
                      [0.0, 0.0, 0.0]])
        current = 100e-6
        for tau in (0.3e-9, 5e-9, 40e-9, 1e-6):
            exact = expm(a * tau) @ np.array([0.9, 0.8, current])
            vctl, vc1 = edges.filter_at(lpf, 0.9, 0.8, current, tau)
            self.assertAlmostEqual(vctl, exact[0], places=9)
            self.assertAlmostEqual(vc1, exact[1], places=9)

    def test_step_settles_to_ir_drop(self):
        vctl, vc1 = edges.filter_at(self.fit.lpf, 0.0, 0.0, 10e-6, 2e-6)
        self.assertAlmostEqual(vctl - vc1, 10e-6 * R_OHM * C1_F / (C1_F + C2_F), places=9)
        self.assertAlmostEqual(C2_F * vctl + C1_F * vc1, 10e-6 * 2e-6, places=20)

    def test_park_settles(self):
        vctl, vc1 = edges.filter_at(self.fit.lpf, 0.3, 0.5, 0.0, 0.45e-6, park=1.1)
        self.assertLess(abs(vctl - 1.1), 0.01)
        self.assertLess(abs(vc1 - 1.1), 0.01)
        vctl, _ = edges.filter_at(self.fit.lpf, 0.3, 0.5, 0.0, edges.TAU_PARK, park=1.1)
        self.assertAlmostEqual(vctl, 1.1 - 0.8 / math.e, places=9)


# -----------------------------------------------------------------------------
# Sampled loop against the continuous loop
# -----------------------------------------------------------------------------
class LowBandwidth(Tables):
    kwargs = {"icp_ua": 4.0}

    def test_margins_agree_with_closed_form(self):
        choice = search.choose(self.fit, 24)
        g = linear.loop_gain(self.fit, 24, choice.code, choice.itrim)
        bw, pm = linear.bandwidth_margin(self.fit, 24, choice.code, choice.itrim)
        c_total = C1_F + C2_F
        tz, tp = R_OHM * C1_F, R_OHM * C1_F * C2_F / c_total
        k = g.icp * g.kappa * linear.FREF / c_total

        def magnitude(w):
            return k / w ** 2 * abs(1 + 1j * w * tz) / abs(1 + 1j * w * tp)

        wc = brentq(lambda w: magnitude(w) - 1, 1e3, 1e9)
        pm_exact = math.degrees(math.atan(wc * tz) - math.atan(wc * tp) - wc * g.delay)
        self.assertLess(bw, 0.5e6)
        self.assertAlmostEqual(pm, pm_exact, delta=1.0)
        continuous_bw = linear.bandwidth(lambda f: linear.continuous_gain(g, f))
        self.assertAlmostEqual(bw / continuous_bw, 1.0, delta=0.02)


class NominalLoop(Tables):
    def test_plan_figures(self):
        choice = search.choose(self.fit, 24)
        bw, pm = linear.bandwidth_margin(self.fit, 24, choice.code, choice.itrim)
        self.assertAlmostEqual(bw / 1e6, 3.0, delta=0.15)
        self.assertAlmostEqual(pm, 66.0, delta=1.5)

    def test_transfer_ends(self):
        choice = search.choose(self.fit, 24)
        t = linear.transfer(self.fit, 24, choice.code, choice.itrim, np.array([1e3, 20e6]))
        self.assertAlmostEqual(abs(t["closed"][0]), 1.0, places=3)
        self.assertLess(abs(t["error"][0]), 1e-3)
        self.assertLess(abs(t["closed"][1]), 0.2)


# -----------------------------------------------------------------------------
# Edge model against linear theory
# -----------------------------------------------------------------------------
def linear_response(g, step, cycles):
    """fb - ref after a reference step: e[k] = step - sum of g(k - j) e[j]."""
    c_total = g.c1 + g.c2
    tz, tp = g.r * g.c1, g.r * g.c1 * g.c2 / c_total
    t = np.arange(cycles) * linear.T_REF - g.delay
    h = np.where(t > 0, (t + (tz - tp) * (1 - np.exp(-np.maximum(t, 0) / tp))) / c_total, 0.0)
    weights = g.icp * g.kappa * h
    error = np.zeros(cycles)
    for k in range(cycles):
        error[k] = step - np.dot(weights[1:k + 1][::-1], error[:k])
    return error


class PhaseStep(Tables):
    kwargs = {"icp_ua": 30.0}

    def test_low_gain_step(self):
        choice = search.choose(self.fit, 24)
        g = linear.loop_gain(self.fit, 24, choice.code, choice.itrim)
        _, model = loop.phase_step(self.fit, 12, choice.code, choice.itrim, g.vctl, 100e-12, 2e-6)
        theory = linear_response(g, 100e-12, 80)
        self.assertLess(np.max(np.abs(model[:80] - theory)), 2e-12)
        self.assertGreater(theory[0] - theory[20], 50e-12)

    def test_sign_and_settling(self):
        choice = search.choose(self.fit, 24)
        g = linear.loop_gain(self.fit, 24, choice.code, choice.itrim)
        for step in (1e-9, -1e-9):
            _, model = loop.phase_step(self.fit, 12, choice.code, choice.itrim, g.vctl, step, 6e-6)
            self.assertAlmostEqual(model[0], step, delta=1e-13)
            self.assertLess(abs(model[1]), abs(step))
            self.assertLess(abs(model[-1]), 5e-12)


class Comparison(Tables):
    def test_step_error(self):
        choice = search.choose(self.fit, 24)
        v = self.fit.ring.vctl_for(choice.code, 1.2e9)
        t, e = loop.phase_step(self.fit, 12, choice.code, choice.itrim, v, 1e-9, 1e-6)
        self.assertAlmostEqual(compare.step_error(self.fit, 12, choice.code, choice.itrim, v, 1e-9, t, e),
                               0.0, places=6)
        shifted = e + np.where(np.arange(len(e)) == 7, 150e-12, 0.0)
        self.assertAlmostEqual(compare.step_error(self.fit, 12, choice.code, choice.itrim, v, 1e-9, t,
                                                  shifted), 15.0, places=4)
        late = e + np.where(np.arange(len(e)) == 40, 150e-12, 0.0)
        self.assertAlmostEqual(compare.step_error(self.fit, 12, choice.code, choice.itrim, v, 1e-9, t,
                                                  late), 0.0, places=6)

    def test_same_offset_from_lock(self):
        choice = search.choose(self.fit, 24)
        v = self.fit.ring.vctl_for(choice.code, 1.2e9)
        t, e = loop.phase_step(self.fit, 12, choice.code, choice.itrim, v + 0.01, 1e-9, 1e-6)
        self.assertAlmostEqual(compare.step_error(self.fit, 12, choice.code, choice.itrim, 0.95, 1e-9,
                                                  t, e, vctl_end=0.94), 0.0, places=6)
        self.assertGreater(compare.step_error(self.fit, 12, choice.code, choice.itrim, 0.95, 1e-9,
                                              t, e), 20.0)

    def test_short_run_fails(self):
        choice = search.choose(self.fit, 24)
        v = self.fit.ring.vctl_for(choice.code, 1.2e9)
        t, e = loop.phase_step(self.fit, 12, choice.code, choice.itrim, v, 1e-9, 0.3e-6)
        with self.assertRaises(fit.FitError):
            compare.step_error(self.fit, 12, choice.code, choice.itrim, v, 1e-9, t, e)


# -----------------------------------------------------------------------------
# Jitter
# -----------------------------------------------------------------------------
class RingJitter(Tables):
    kwargs = {"icp_ua": 1e-4,
              "noise": {"ring": 600.0, "ib": 0.0, "cp": 0.0, "ref": 0.0, "kib": 1e13, "f_ring": 1.2e9}}

    def test_free_running_ring(self):
        choice = search.choose(self.fit, 24)
        parts = jitter.jitter(self.fit, 24, choice.code, choice.itrim)
        exact = math.sqrt(600.0 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1.2e9)
        self.assertAlmostEqual(parts["ring"] / exact, 1.0, delta=0.01)
        self.assertEqual((parts["bias"], parts["cp"], parts["ref_div"]), (0.0, 0.0, 0.0))


class SourcesAdd(Tables):
    kwargs = {"noise": {"ring": 600.0, "ib": 2e-23, "cp": 4e-23, "ref": 1e-14, "kib": 1.5e13,
                        "f_ring": 1.2e9}}

    def test_bias_as_ring_noise(self):
        choice = search.choose(self.fit, 24)
        parts = jitter.jitter(self.fit, 24, choice.code, choice.itrim)
        total = math.sqrt(sum(parts[name] ** 2 for name in jitter.SOURCES))
        self.assertAlmostEqual(parts["total"], total, delta=1e-18)
        # white bias current kib^2 S_ib / f^2 is the ring's own 1/f^2 form: 4.5 against 600
        self.assertAlmostEqual(parts["bias"] / parts["ring"], math.sqrt(1.5e13 ** 2 * 2e-23 / 600.0),
                               delta=0.01)

    def test_in_band_sources(self):
        choice = search.choose(self.fit, 24)
        parts = jitter.jitter(self.fit, 24, choice.code, choice.itrim)
        g = linear.loop_gain(self.fit, 24, choice.code, choice.itrim)
        f = np.geomspace(10e3, 25e6, 4000)
        h2 = np.abs(linear.closed(linear.sampled_gain(g, f))) ** 2
        cp = math.sqrt(trapezoid(4e-23 * h2, f)) / (g.icp * linear.FREF)
        self.assertAlmostEqual(parts["cp"] / cp, 1.0, delta=0.01)
        ref = math.sqrt(trapezoid(1e-14 * h2, f)) / (2 * math.pi * linear.FREF)
        self.assertAlmostEqual(parts["ref_div"] / ref, 1.0, delta=0.01)


# -----------------------------------------------------------------------------
# Band search at the ends of the bank
# -----------------------------------------------------------------------------
def counted_ring(base, span=20, step=13):
    """A ring that counts base + step x code at 0.9 V and span counts less (more) at 0.7 V (1.1 V)."""
    def f(code, v):
        return (base + step * code + span * (v - 0.9) / 0.2 + 0.5) * search.FREF / search.WINDOW
    return f


class EndOfBank(Tables):
    def test_reach_at_code_0(self):
        self.assertTrue(search.within_reach(0, 394, 375, 414, 384))      # ff, ratio 12: 200 <= 247
        self.assertTrue(search.within_reach(0, 397, 377, 417, 384))      # 260 <= 260
        self.assertFalse(search.within_reach(0, 397, 377, 417, 383))     # 280 > 260
        self.assertFalse(search.within_reach(0, 398, 378, 418, 384))
        self.assertTrue(search.within_reach(0, 396, 376, 417, 383))      # 260 <= 260
        self.assertFalse(search.within_reach(0, 397, 395, 460, 384))     # pk_lo's span, not pk_hi's

    def test_reach_at_code_63(self):
        self.assertTrue(search.within_reach(63, 755, 735, 775, 768))     # 260 <= 260
        self.assertFalse(search.within_reach(63, 755, 735, 775, 769))    # 280 > 260
        self.assertFalse(search.within_reach(63, 754, 734, 774, 768))
        self.assertTrue(search.within_reach(63, 755, 735, 777, 769))     # 280 <= 286
        self.assertFalse(search.within_reach(63, 755, 700, 760, 768))    # pk_hi's span, not pk_lo's
        self.assertTrue(search.within_reach(30, 100, 200, 50, 768))      # inside the bank

    def test_kept_at_code_0(self):
        choice = search.choose(self.fit, 12, counted_ring(397))
        self.assertEqual((choice.code, choice.count_park, choice.count_lo, choice.count_hi),
                         (0, 397, 377, 417))
        self.assertTrue(search.beyond_range(0, 397, 410, 384))           # the half-band rule fails it
        self.assertFalse(choice.cal_fail)

    def test_fails_one_count_past_code_0(self):
        choice = search.choose(self.fit, 12, counted_ring(398))
        self.assertEqual((choice.code, choice.count_park), (0, 398))
        self.assertTrue(choice.cal_fail)

    def test_kept_at_code_63(self):
        choice = search.choose(self.fit, 24, counted_ring(755 - 13 * 63))
        self.assertEqual((choice.code, choice.count_park, choice.count_hi), (63, 755, 775))
        self.assertFalse(choice.cal_fail)

    def test_fails_one_count_past_code_63(self):
        choice = search.choose(self.fit, 24, counted_ring(754 - 13 * 63))
        self.assertEqual((choice.code, choice.count_park), (63, 754))
        self.assertTrue(choice.cal_fail)

    def test_half_band_still_kept(self):
        # 6 counts beyond code 0 and 6 short of code 63, each within half of a 13-count step,
        # on a band too flat for the reach rule (20 x 6 > 13 x 5)
        self.assertFalse(search.within_reach(0, 390, 385, 395, 384))
        low = search.choose(self.fit, 12, counted_ring(390, span=5))
        high = search.choose(self.fit, 24, counted_ring(762 - 13 * 63, span=5))
        self.assertEqual((low.code, low.count_park, high.code, high.count_park), (0, 390, 63, 762))
        self.assertFalse(low.cal_fail)
        self.assertFalse(high.cal_fail)
        past = search.choose(self.fit, 12, counted_ring(391, span=5))     # 7 > 6.5
        self.assertTrue(past.cal_fail)

    def test_band_without_gain_fails(self):
        choice = search.choose(self.fit, 12, counted_ring(390, span=0))
        self.assertTrue(choice.cal_fail)
        self.assertFalse(choice.gain_held)

    def test_itrim_from_the_target(self):
        # 32 x 384 / (25 x 40) = 12.29 gives 4; the count at vpark (397) would give 12.70, so 5
        choice = search.choose(self.fit, 12, counted_ring(397))
        self.assertEqual(choice.itrim, 4)
        self.assertEqual(search.itrim_from_counts(397, 377, 417), 5)
        self.assertTrue(choice.gain_held)


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------
class DriftHold(Tables):
    kwargs = {"drift": 0.25}      # +-2.25 % at the supply's ends, nothing from temperature

    def test_margin(self):
        expected = []
        for ratio in (12, 24):
            for start, stop in ((1.71, 1.89), (1.89, 1.71)):
                scale = {1.71: 0.9775, 1.89: 1.0225}
                code = search.choose(self.fit, ratio, lambda c, v: ring_f(c, v) * scale[start]).code
                v = brentq(lambda x: ring_f(code, x) * scale[stop] - ratio * 50e6, 0.5, 1.3)
                expected.append(min(v - 0.5, 1.3 - v))
        hold = drift.worst_hold(self.fit, (12, 24))
        self.assertAlmostEqual(hold.margin_v, min(expected), delta=1e-6)
        self.assertLess(hold.margin_v, 0.35)
        self.assertGreater(hold.margin_v, 0.0)
        vctl = drift.ramp_run(self.fit, hold, search.choose(self.fit, hold.ratio).itrim)
        self.assertAlmostEqual(vctl, 1.3 - hold.margin_v if hold.vctl_v > 0.9 else 0.5 + hold.margin_v,
                               delta=0.01)


class DriftLost(Tables):
    kwargs = {"drift": 6.0}       # +-54 %: no band holds

    def test_lost(self):
        with self.assertRaises(drift.LockLost):
            drift.worst_hold(self.fit, (12, 24))


# -----------------------------------------------------------------------------
# Missing and garbled tables
# -----------------------------------------------------------------------------
class BadTables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lq_model_bad_")
        write_tables(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))

    def assertFails(self, words):
        with self.assertRaises(fit.FitError) as caught:
            fit.Fit.from_folder(self.folder)
        self.assertIn(words, str(caught.exception))

    def test_missing(self):
        for name in ("ring_table.csv", "pump_table.csv", "pump_charge.csv", "lpf.csv", "delays.csv"):
            os.rename(os.path.join(self.folder, name), os.path.join(self.folder, name + ".gone"))
            self.assertFails(f"{name} is missing")
            os.rename(os.path.join(self.folder, name + ".gone"), os.path.join(self.folder, name))

    def test_optional_missing_on_use(self):
        os.remove(os.path.join(self.folder, "corner.csv"))
        model = fit.Fit.from_folder(self.folder)
        with self.assertRaises(fit.FitError):
            search.choose(model, 24)
        with self.assertRaises(fit.FitError):
            model.noise

    def test_text_in_a_number(self):
        self.edit("ring_table.csv", "\n5,", "\nfive,")
        self.assertFails("not a number")

    def test_short_row(self):
        self.edit("lpf.csv", f",{C2_F}", "")
        self.assertFails("fields")

    def test_missing_code(self):
        path = os.path.join(self.folder, "ring_table.csv")
        with open(path) as handle:
            lines = handle.read().splitlines(True)
        with open(path, "w") as handle:
            handle.write("".join(lines[:-1]))
        self.assertFails("codes")

    def test_falling_band(self):
        f = ring_f(9, 0.7) / 1e6
        self.edit("ring_table.csv", f"{f:.6f}", f"{2 * f:.6f}")
        self.assertFails("code 9")

    def test_charge_of_the_wrong_sign(self):
        path = os.path.join(self.folder, "pump_charge.csv")
        with open(path) as handle:
            lines = handle.read().splitlines()
        flipped = [lines[0]] + [",".join(row.split(",")[:3] + [str(-float(row.split(",")[3]))])
                                for row in lines[1:]]
        with open(path, "w") as handle:
            handle.write("\n".join(flipped) + "\n")
        self.assertFails("sign")

    def test_no_feedback_delay(self):
        self.edit("delays.csv", "fb_n6", "other")
        self.edit("delays.csv", "fb_n12", "other2")
        self.assertFails("feedback delay")

    def test_negative_noise(self):
        write_tables(self.folder, noise={"ring": 600.0, "ib": -1e-23, "cp": 0.0, "ref": 0.0,
                                         "kib": 1e13, "f_ring": 1.2e9})
        self.assertFails("negative")


if __name__ == "__main__":
    unittest.main()
