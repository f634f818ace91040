# -----------------------------------------------------------------------------
# drift.py  search at one supply and temperature end, hold to another
# -----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import search
from .edges import Engine
from .fit import FREF, FitError
from .loop import first_feedback

RAMP_STEPS  = 41        # points along a ramp
V_LOW       = 0.5       # control range at lock
V_HIGH      = 1.3
RAMP_S      = 40e-6     # edge-model ramp, far faster than any supply or temperature drift
SETTLE_S    = 5e-6      # locked run before the ramp


class LockLost(FitError):
    pass


@dataclass(frozen=True)
class Hold:
    margin_v:  float
    ratio:     int
    start:     tuple
    stop:      tuple
    code:      int
    vctl_v:    float


def ramp_control(fit, ratio, code, start, stop):
    """Control at lock along a straight ramp from one end to the other, the bands continued
    linearly beyond the measured controls (bisection, all points at once)."""
    goal = ratio * FREF
    share = np.linspace(0.0, 1.0, RAMP_STEPS)

    def f_at(v):
        return (1 - share) * fit.drift.f(start, code, v) + share * fit.drift.f(stop, code, v)

    lo = np.full(RAMP_STEPS, V_LOW - 5.0)
    hi = np.full(RAMP_STEPS, V_HIGH + 5.0)
    if np.any(f_at(lo) > goal) or np.any(f_at(hi) < goal):
        raise LockLost(f"code {code} cannot reach {goal / 1e6:.0f} MHz along the ramp from "
                       f"{start} to {stop}")
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        slow = f_at(mid) < goal
        lo = np.where(slow, mid, lo)
        hi = np.where(slow, hi, mid)
    return 0.5 * (lo + hi)


def worst_hold(fit, ratios):
    """Least distance of the lock control from 0.5 and 1.3 V over every ramp between two ends."""
    worst = None
    for ratio in ratios:
        for start in fit.drift.ends:
            ring_f = lambda c, v, end=start: fit.drift.f(end, c, v)
            choice = search.choose(fit, ratio, ring_f)
            if choice.cal_fail:
                raise LockLost(f"the search fails at ratio {ratio} at {start}")
            for stop in fit.drift.ends:
                if stop == start:
                    continue
                controls = ramp_control(fit, ratio, choice.code, start, stop)
                margins = np.minimum(controls - V_LOW, V_HIGH - controls)
                k = int(np.argmin(margins))
                if worst is None or margins[k] < worst.margin_v:
                    worst = Hold(float(margins[k]), ratio, start, stop, choice.code, float(controls[k]))
    return worst


class RampEngine(Engine):
    """The ring moves from one end's table to another's over RAMP_S."""

    def __init__(self, fit, start, stop, t_begin):
        super().__init__(fit)
        self.start, self.stop, self.t_begin = start, stop, t_begin

    def f(self, v):
        s = min(1.0, max(0.0, (self.t - self.t_begin) / RAMP_S))
        drift = self.fit.drift
        return (1 - s) * drift.f(self.start, self.code, v) + s * drift.f(self.stop, self.code, v)


def ramp_run(fit, hold, itrim):
    """Edge model through the worst ramp: every feedback edge paired and the loop still locked."""
    ndiv = hold.ratio // 2
    v0 = ramp_control(fit, hold.ratio, hold.code, hold.start, hold.start)[0]
    engine = RampEngine(fit, hold.start, hold.stop, SETTLE_S)
    engine.code, engine.itrim, engine.ndiv = hold.code, itrim, ndiv
    engine.vctl = engine.vc1 = v0
    engine.ring_on = True
    engine.release()
    engine.start_reference(first_feedback(fit, ndiv, hold.code, v0) - fit.delays.ref)
    t_end = SETTLE_S + RAMP_S + SETTLE_S
    engine.run(t_end)
    refs, errors = engine.pairs(until=t_end)
    if np.isnan(errors).any() or abs(errors[-1]) > 50e-12:
        raise LockLost(f"the edge model slips along the ramp from {hold.start} to {hold.stop}")
    return engine.vctl
