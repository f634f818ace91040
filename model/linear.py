# -----------------------------------------------------------------------------
# linear.py  impulse-invariant sampled loop: gain, bandwidth, margin
# -----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .fit import FREF, FitError

T_REF = 1.0 / FREF
F_LOW = 1e3             # lowest frequency of the searches, Hz


@dataclass(frozen=True)
class LoopGain:
    icp:    float       # pump's short-pulse gain, A
    kappa:  float       # ring's local (1/f) df/dvctl at lock, 1/V
    r:      float
    c1:     float
    c2:     float
    delay:  float       # ring edge to fb at the PFD's flops, s
    vctl:   float       # control at lock, V


def loop_gain(fit, ratio, code, itrim):
    """Loop constants at lock: local ring slope and short-pulse pump gain."""
    vctl = fit.ring.vctl_for(code, ratio * FREF)
    return LoopGain(icp=fit.pump.gain(vctl, itrim), kappa=fit.ring.kappa(code, vctl),
                    r=fit.lpf.r, c1=fit.lpf.c1, c2=fit.lpf.c2, delay=fit.delays.fb(ratio // 2),
                    vctl=vctl)


def filter_impedance(g, f_hz):
    """Z(s) of R, C1, C2 at vctl."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    c_total = g.c1 + g.c2
    return (1 + s * g.r * g.c1) / (s * c_total * (1 + s * g.r * g.c1 * g.c2 / c_total))


def continuous_gain(g, f_hz):
    """Continuous loop gain Icp kappa fref Z(s) / s with the divider's delay."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    return g.icp * g.kappa * FREF * filter_impedance(g, f_hz) / s * np.exp(-s * g.delay)


def sampled_gain(g, f_hz):
    """Impulse-invariant loop gain: pump pulses as charge impulses at the reference edges.

    A charge q at t = 0 moves vctl's integral by q h(t), h(t) = (t + (tz - t2)(1 - exp(-t/t2))) / Ct,
    and the PFD reads the ring at kT - delay: G(z) = Icp kappa sum over k of h(kT - delay) z^-k.
    """
    c_total = g.c1 + g.c2
    tau_zero = g.r * g.c1
    tau_pole = g.r * g.c1 * g.c2 / c_total
    k0 = int(np.floor(g.delay / T_REF)) + 1
    t0 = k0 * T_REF - g.delay
    b = (tau_zero - tau_pole) / c_total
    r = np.exp(-T_REF / tau_pole)
    zinv = np.exp(-2j * np.pi * np.asarray(f_hz, float) * T_REF)
    s0 = 1 / (1 - zinv)
    s1 = zinv / (1 - zinv) ** 2
    sr = 1 / (1 - r * zinv)
    series = (t0 / c_total + b) * s0 + (T_REF / c_total) * s1 - b * np.exp(-t0 / tau_pole) * sr
    return g.icp * g.kappa * zinv ** k0 * series


def closed(gain):
    return gain / (1 + gain)


def bandwidth(gain_at):
    """Lowest frequency where |H| falls below 1/sqrt 2, Hz."""
    grid = np.geomspace(F_LOW, 0.5 * FREF, 2000)
    level = np.abs(closed(gain_at(grid))) - 1 / np.sqrt(2)
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise FitError("closed loop stays above -3 dB up to half the reference")
    k = below[0]
    if k == 0:
        raise FitError(f"closed loop below -3 dB at {F_LOW:.0f} Hz")
    return brentq(lambda f: abs(closed(gain_at(f))) - 1 / np.sqrt(2), grid[k - 1], grid[k])


def crossover_margin(gain_at):
    """(crossover Hz, phase margin deg) at |G| = 1, the phase unwrapped from low frequency."""
    grid = np.geomspace(F_LOW, 0.5 * FREF, 4000)
    gain = gain_at(grid)
    above = np.nonzero(np.abs(gain) >= 1)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise FitError("loop gain never falls through 1 below half the reference")
    k = above[-1]
    fc = brentq(lambda f: abs(gain_at(f)) - 1, grid[k], grid[k + 1])
    phase = np.unwrap(np.angle(np.append(gain[:k + 1], gain_at(fc))))
    return fc, 180.0 + np.degrees(phase[-1])


def bandwidth_margin(fit, ratio, code, itrim):
    """(closed-loop -3 dB bandwidth Hz, phase margin deg) of the sampled loop."""
    g = loop_gain(fit, ratio, code, itrim)
    gain_at = lambda f: sampled_gain(g, f)
    return bandwidth(gain_at), crossover_margin(gain_at)[1]


def transfer(fit, ratio, code, itrim, f_hz):
    """Open loop G, closed loop H = G / (1 + G) and error 1 - H at f_hz (below fref / 2)."""
    gain = sampled_gain(loop_gain(fit, ratio, code, itrim), f_hz)
    return {"open": gain, "closed": closed(gain), "error": 1 / (1 + gain)}
