# -----------------------------------------------------------------------------
# loop.py  closed loop from a preset, edge by edge
# -----------------------------------------------------------------------------
import numpy as np

from .edges import Engine
from .fit import FitError


def preset(fit, ndiv, code, itrim, vctl0):
    """Engine released at t = 0 with the filter at vctl0 and the ring at phase 0."""
    engine = Engine(fit)
    engine.code, engine.itrim, engine.ndiv = code, itrim, ndiv
    engine.vctl = engine.vc1 = vctl0
    engine.ring_on = True
    engine.release()
    return engine


def first_feedback(fit, ndiv, code, vctl0):
    """First feedback edge at the PFD's flops after release, with no pump pulse before it."""
    return 2 * ndiv / float(fit.ring.f(code, vctl0)) + fit.delays.fb(ndiv)


def phase_step(fit, ndiv, code, itrim, vctl0, step_s, t_end_s):
    """(reference edges, fb - ref), s, at the PFD's flops; the reference step_s ahead of fb."""
    engine = preset(fit, ndiv, code, itrim, vctl0)
    t_ref = first_feedback(fit, ndiv, code, vctl0) - step_s
    if t_ref - fit.delays.ref < 0:
        raise FitError(f"a step of {step_s * 1e9:.2f} ns puts the reference before release")
    engine.start_reference(t_ref - fit.delays.ref)
    engine.run(t_end_s)
    refs, errors = engine.pairs(until=t_end_s)
    if len(refs) == 0 or np.isnan(errors).any():
        missing = int(np.isnan(errors).sum()) if len(refs) else 0
        raise FitError(f"phase step: {missing} of {len(refs)} reference edges found no feedback edge")
    return refs, errors
