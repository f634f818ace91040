# -----------------------------------------------------------------------------
# test_noisechar.py  measures of the noise characterisation
# -----------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noisechar as nc     # noqa: E402

F0    = 1.2e9
T0    = 1 / F0
LEVEL = 0.9


def gamma_known(phase):
    """A sensitivity with a dc part, rad/C, phase in cycles."""
    return 1e12 * (2.0 * np.sin(2 * np.pi * phase) - 0.3 + 0.5 * np.cos(4 * np.pi * phase))


def ring_waves(t, phase_of_t):
    """Three stage waves a third of a cycle apart, swinging 0 to 1.8 V."""
    return [LEVEL * (1 + np.sin(2 * np.pi * (F0 * t + phase_of_t) - 2 * np.pi * k / 3))
            for k in range(3)]


def kicked_pair(charge, kicks):
    """Waves of a quiet ring and of its twin whose phase jumps by gamma times the charge at
    each kick, with the phase of each kick after the twin's rising crossing."""
    t = np.arange(0, kicks[-1] + 5 * T0, T0 / 200)
    jumps = np.zeros_like(t)
    expected = []
    advance = 0.0
    for kick in kicks:
        crossing_phase = (F0 * kick + advance / (2 * np.pi)) % 1.0
        step = gamma_known(crossing_phase) * charge
        expected.append((crossing_phase, step / charge))
        advance += step
        jumps[t >= kick] = advance / (2 * np.pi)
    return t, ring_waves(t, jumps), ring_waves(t, np.zeros_like(t)), expected


class Crossings(unittest.TestCase):
    def test_sine_frequency(self):
        t = np.linspace(0, 40 * T0, 40000)
        v = LEVEL * (1 + np.sin(2 * np.pi * F0 * t))
        self.assertAlmostEqual(nc.frequency(t, v, LEVEL, 2 * T0, 39 * T0) / F0, 1.0, places=6)
        rises = nc.crossings(t, v, LEVEL)
        falls = nc.crossings(t, v, LEVEL, rising=False)
        np.testing.assert_allclose(rises[:3], np.arange(3) * T0, atol=1e-15)
        np.testing.assert_allclose(falls[:3], (np.arange(3) + 0.5) * T0, atol=1e-15)

    def test_too_few_edges_fail(self):
        t = np.linspace(0, 3 * T0, 3000)
        v = LEVEL * (1 + np.sin(2 * np.pi * F0 * t))
        with self.assertRaises(nc.NoiseError):
            nc.frequency(t, v, LEVEL, 0, 3 * T0)


class Sensitivity(unittest.TestCase):
    def setUp(self):
        self.charge = 1e-15
        self.kicks = 10 * T0 + np.arange(24) * (3 * T0 + T0 / 24)
        self.t, self.kicked, self.quiet, self.expected = kicked_pair(self.charge, self.kicks)

    def test_known_sensitivity(self):
        phases, gamma = nc.isf_samples(self.t, self.kicked, self.quiet, self.kicks, self.charge,
                                       T0, LEVEL)
        want_phase = np.array([p for p, _ in self.expected])
        want_gamma = np.array([g for _, g in self.expected])
        np.testing.assert_allclose(phases, want_phase, atol=2e-3)
        np.testing.assert_allclose(gamma, want_gamma, atol=0.01 * np.max(np.abs(want_gamma)))

    def test_swapped_rings_flip_the_sign(self):
        _, gamma = nc.isf_samples(self.t, self.quiet, self.kicked, self.kicks, self.charge,
                                  T0, LEVEL)
        want_gamma = np.array([g for _, g in self.expected])
        np.testing.assert_allclose(gamma, -want_gamma, atol=0.01 * np.max(np.abs(want_gamma)))

    def test_kicks_too_close_fail(self):
        with self.assertRaises(nc.NoiseError):
            nc.isf_samples(self.t, self.kicked, self.quiet, [10 * T0, 10.5 * T0],
                           self.charge, T0, LEVEL)

    def test_resample_and_gap(self):
        phases = (np.arange(48) + 0.3) / 48
        grid = nc.periodic_resample(phases, gamma_known(phases), 64)
        np.testing.assert_allclose(grid, gamma_known(np.arange(64) / 64),
                                   atol=0.03 * np.max(np.abs(grid)))
        self.assertAlmostEqual(np.mean(grid) / 1e12, -0.3, places=2)
        with self.assertRaises(nc.NoiseError):
            nc.periodic_resample(phases[:24] / 2, gamma_known(phases[:24] / 2), 64)


class PhaseNoise(unittest.TestCase):
    """The ring's density against a time-domain walk of the phase with the same sources."""

    def device(self):
        return nc.Device("XM1", "mos", ("a", "g", "vss", "vss"), "")

    def test_white_density_matches_a_phase_walk(self):
        m, white = 64, 4e-22
        phases = np.arange(m) / m
        gamma = {"a": gamma_known(phases)}
        noise = [{"XM1": (np.array([white]), np.array([0.0]))} for _ in range(m)]
        f = np.array([1e6])
        density = nc.ring_phase_noise(gamma, [self.device()], noise, f, ("vdd", "vss"), 1)

        rng = np.random.default_rng(1)
        steps, cycles, runs = 32, 50, 2000
        dt = T0 / steps
        samples = rng.normal(0, math.sqrt(white / 2 / dt), (runs, cycles * steps))
        weights = np.tile(gamma_known(np.arange(steps) / steps), cycles)
        walk = np.sum(samples * weights * dt, axis=1)
        duration = cycles * T0
        # a density S/(2 pi f)^2 (one-sided) spreads the phase by S/(2 pi f)^2 (2 pi f)^2 tau / 2
        want = density[0] * (2 * math.pi * f[0]) ** 2 * duration / 2
        self.assertAlmostEqual(np.var(walk) / want, 1.0, delta=0.1)

    def test_flicker_through_the_dc_value(self):
        m = 64
        phases = np.arange(m) / m
        gamma = {"a": gamma_known(phases)}
        f = np.array([1e3, 1e5])
        slow = 1e-16 / f
        noise = [{"XM1": (np.zeros(2), slow)} for _ in range(m)]
        density = nc.ring_phase_noise(gamma, [self.device()], noise, f, ("vdd", "vss"), 3)
        want = 3 * (0.3e12) ** 2 * slow / (2 * math.pi * f) ** 2
        np.testing.assert_allclose(density, want, rtol=1e-6)

    def test_node_without_sensitivity_fails(self):
        device = nc.Device("XM1", "mos", ("a", "g", "b", "vss"), "")
        noise = [{"XM1": (np.zeros(1), np.zeros(1))}]
        with self.assertRaises(nc.NoiseError):
            nc.ring_phase_noise({"a": np.zeros(1)}, [device], noise, np.ones(1), ("vdd", "vss"))

    def test_gate_weights(self):
        m = 8
        gamma = {"a": np.full(m, 2.0), "b": np.full(m, -1.0)}
        slope = [{"vs": {"a": 3.0, "b": 1.0}} for _ in range(m)]
        self.assertAlmostEqual(nc.gate_weights(gamma, slope, ["vs"], 3)["vs"], 3 * (6.0 - 1.0))


class Edges(unittest.TestCase):
    def test_edge_timing_matches_integrated_charge(self):
        white, current, travel = 1e-22, 50e-6, 60e-12
        variance, _ = nc.edge_timing(white, np.zeros(1), current, travel)
        rng = np.random.default_rng(2)
        steps = 200
        dt = travel / steps
        charge = np.sum(rng.normal(0, math.sqrt(white / 2 / dt), (20000, steps)), axis=1) * dt
        self.assertAlmostEqual(np.var(charge / current) / variance, 1.0, delta=0.05)

    def test_sampled_phase_integrates_to_the_edge_variance(self):
        sigma = 200e-15
        f = np.linspace(0, nc.FREF / 2, 1001)
        density = nc.sampled_phase(sigma ** 2, np.zeros_like(f)) * np.ones_like(f)
        total = np.trapezoid(density, f) if hasattr(np, "trapezoid") else np.trapz(density, f)
        self.assertAlmostEqual(total / (2 * math.pi * nc.FREF * sigma) ** 2, 1.0, places=6)

    def test_edge_without_current_fails(self):
        with self.assertRaises(nc.NoiseError):
            nc.edge_timing(1e-22, 0.0, 0.0, 60e-12)

    def test_overlap_is_the_shorter_pulse(self):
        t = np.linspace(0, 20e-9, 20001)
        short = np.where((t > 5e-9) & (t < 5.18e-9), 1.8, 0.0)
        long = np.where((t > 4.7e-9) & (t < 5.19e-9), 1.8, 0.0)
        self.assertAlmostEqual(nc.overlap(t, short, long, 0.9) / 180e-12, 1.0, delta=0.02)
        self.assertAlmostEqual(nc.overlap(t, long, short, 0.9) / 180e-12, 1.0, delta=0.02)
        with self.assertRaises(nc.NoiseError):
            nc.overlap(t, np.where(t > 19e-9, 1.8, 0.0), short, 0.9)

    def test_pump_shares(self):
        on, off = (np.array([4.0]), np.array([2.0])), (np.array([1.0]), np.array([0.0]))
        self.assertAlmostEqual(float(nc.pump_in_lock(on, off, 0.01)[0]),
                               0.04 + 0.0002 + 0.99)
        with self.assertRaises(nc.NoiseError):
            nc.pump_in_lock(on, off, 1.5)


NETLIST = """* inverter pair
.subckt pair vdd vss a y
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ first
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
XN2 y m s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XR1 s vss vss sky130_fd_pr__res_high_po_0p35 l=2
XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
"""


class Netlist(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "cells.spice")
        with open(self.path, "w") as handle:
            handle.write(NETLIST)

    def test_cell_groups_and_path(self):
        cell = nc.read_cell(self.path, "pair")
        self.assertEqual(cell.ports, ("vdd", "vss", "a", "y"))
        self.assertEqual(len(cell.devices), 6)
        group, gates, inner = nc.channel_group(cell, "y", {"vdd", "vss"})
        self.assertEqual(sorted(d.name for d in group), ["XN2", "XP2", "XR1"])
        self.assertEqual(gates, ["m"])
        self.assertEqual(inner, ["s"])
        self.assertEqual(nc.gate_path(cell, "a", "y"), ["m", "y"])
        probe, ports = nc.probe_cell(cell, ["m", "s"])
        self.assertTrue(probe.startswith(".subckt pair_probe vdd vss a y m s"))

    def test_missing_cell_and_node_fail(self):
        with self.assertRaises(nc.NoiseError):
            nc.read_cell(self.path, "none")
        cell = nc.read_cell(self.path, "pair")
        with self.assertRaises(nc.NoiseError):
            nc.probe_cell(cell, ["nowhere"])

    def test_unknown_element_fails(self):
        with open(self.path, "w") as handle:
            handle.write(NETLIST.replace("XC1 y vss", "Q1 y vss vss qmodel\nXC1 y vss"))
        with self.assertRaises(nc.NoiseError):
            nc.read_cell(self.path, "pair")


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise.m.xf.xp1.msky130_fd_pr__pfet_01v8.id	voltage
	2	onoise.m.xf.xp1.msky130_fd_pr__pfet_01v8.1overf	voltage
Values:
 0	1.0e3
	2.0e-12
	3.0e-12
 1	1.0e4
	2.0e-12
	1.0e-12
"""


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "noise.raw")

    def test_raw_and_parts(self):
        with open(self.path, "w") as handle:
            handle.write(RAW)
        plot = nc.read_raw(self.path)["Noise Spectral Density Curves"]
        np.testing.assert_allclose(plot["frequency"], [1e3, 1e4])
        self.assertEqual(nc.split_generator("onoise.m.xf.xp1.msky130_fd_pr__pfet_01v8.1overf"),
                         ("m.xf.xp1.msky130_fd_pr__pfet_01v8", "1overf"))
        self.assertEqual(nc.device_key("m.xf.xp1.msky130_fd_pr__pfet_01v8"), "xp1")
        with self.assertRaises(nc.NoiseError):
            nc.noise_parts(plot)

    def test_garbled_raw_fails(self):
        with open(self.path, "w") as handle:
            handle.write(RAW.replace("\t1.0e-12\n", ""))
        with self.assertRaises(nc.NoiseError):
            nc.read_raw(self.path)
        with self.assertRaises(nc.NoiseError):
            nc.read_raw(os.path.join(self.folder, "missing.raw"))

    def test_printed_points(self):
        log = ("@ 3 base\ni(vf_n1) = 1.5e-05\nDoing analysis at TEMP = 27.0\n"
               "@ 3 vs+\ni(vf_n1) = 2e-05\n")
        found = nc.printed_points(log)
        self.assertEqual(found[(3, "base")], {"i(vf_n1)": 1.5e-05})
        self.assertEqual(found[(3, "vs+")], {"i(vf_n1)": 2e-05})
        with self.assertRaises(nc.NoiseError):
            nc.printed_points("@ 0 base\ni(vf_n1) = nan-ish\n")

    def test_tables_round_trip(self):
        grid = nc.F_GRID
        columns = {name: np.full(len(grid), 1e-20) for name in nc.NOISE_COLUMNS}
        columns["f_hz"] = grid
        columns["ring_sphi_rad2_hz"] = 1e-2 / grid ** 2
        params = {"kvco_hz_v": 2.4e8, "kib_hz_a": 1e13, "f_ring_hz": 1.2e9, "r_ohm": 12e3,
                  "temp_k": 300.15}
        nc.write_tables(self.folder, columns, params)
        parts = np.array([grid, 0.36e-2 / grid ** 2, 0.64e-2 / grid ** 2]).T
        np.savetxt(os.path.join(self.folder, "ring_parts.csv"), parts, delimiter=",",
                   header=",".join(nc.RING_PARTS), comments="")
        jitter, icp = nc.nominal_jitter(self.folder)
        self.assertAlmostEqual(jitter["ring_stage"] / jitter["ring"], 0.6, places=6)
        self.assertAlmostEqual(jitter["ring_network"] / jitter["ring"], 0.8, places=6)
        self.assertAlmostEqual(jitter["total"] ** 2, sum(jitter[k] ** 2 for k in nc.SOURCES),
                               delta=1e-30)
        with open(os.path.join(self.folder, "noise.csv"), "a") as handle:
            handle.write("1e9,garbled\n")
        with self.assertRaises(nc.NoiseError):
            nc.nominal_jitter(self.folder)
        os.remove(os.path.join(self.folder, "noise_params.csv"))
        with self.assertRaises(nc.NoiseError):
            nc.read_tables(self.folder)


if __name__ == "__main__":
    unittest.main()
