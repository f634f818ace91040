# -----------------------------------------------------------------------------
# jitter.py  device noise shaped by the loop, integrated
# -----------------------------------------------------------------------------
import numpy as np

from . import linear
from .fit import FREF

F_START  = 10e3
F_STOP   = 25e6
POINTS   = 2000
BOLTZMANN = 1.380649e-23

SOURCES = ("ring", "bias", "cp", "r", "ref_div")

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def densities(fit, ratio, code, itrim, f_hz):
    """One-sided time-jitter densities, s^2/Hz, at the output by source."""
    noise = fit.noise
    g = linear.loop_gain(fit, ratio, code, itrim)
    h = linear.closed(linear.sampled_gain(g, f_hz))
    error = np.abs(1 - h) ** 2
    through = np.abs(h) ** 2
    omega = 2 * np.pi * f_hz
    ring_time = 1 / (2 * np.pi * noise.f_ring) ** 2

    # ring devices and bias current: high-passed
    ring = noise.at("ring_sphi", f_hz) * ring_time * error
    bias = noise.kib ** 2 * noise.at("ib_sin", f_hz) / f_hz ** 2 * ring_time * error

    # pump current: an input time error i / (Icp fref), low-passed
    cp = noise.at("cp_sin", f_hz) / (g.icp * FREF) ** 2 * through

    # filter resistor: vctl through C1 / Ct and tau2, then the ring's gain
    c_total = g.c1 + g.c2
    tau_pole = g.r * g.c1 * g.c2 / c_total
    v_squared = 4 * BOLTZMANN * noise.temp_k * noise.r * (g.c1 / c_total) ** 2 \
        / np.abs(1 + 1j * omega * tau_pole) ** 2
    r = g.kappa ** 2 * v_squared / omega ** 2 * error

    # reference, PFD and dividers: low-passed
    ref_div = noise.at("ref_sphi", f_hz) / (2 * np.pi * FREF) ** 2 * through
    return {"ring": ring, "bias": bias, "cp": cp, "r": r, "ref_div": ref_div}


def jitter(fit, ratio, code, itrim):
    """rms jitter, s, from F_START to F_STOP: total and by source."""
    f_hz = np.geomspace(F_START, F_STOP, POINTS)
    parts = {name: float(np.sqrt(_trapezoid(density, f_hz)))
             for name, density in densities(fit, ratio, code, itrim, f_hz).items()}
    parts["total"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts
