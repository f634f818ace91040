# -----------------------------------------------------------------------------
# compare.py  model against the transistor loop on one phase step
# -----------------------------------------------------------------------------
import numpy as np

from . import loop
from .edges import T_REF
from .fit import FREF, FitError

WINDOW_S = 0.5e-6       # first part of the response compared


def step_error(fit, ndiv, code, itrim, vctl0, step_s, t_ref, err_s, vctl_end=None):
    """Largest |model - transistor| over the first 0.5 us, percent of the step.

    t_ref and err_s are the transistor run's reference edges and fb - ref at the PFD's flops,
    from the first edge of the step on; the model starts from the same preset and step. Given
    vctl_end, the transistor run's control at lock, the model starts as far from its own lock
    control as the transistor run started from its own.
    """
    if vctl_end is not None:
        vctl0 = fit.ring.vctl_for(code, 2 * ndiv * FREF) + (vctl0 - vctl_end)
    t_ref = np.asarray(t_ref, float)
    err_s = np.asarray(err_s, float)
    if len(t_ref) != len(err_s) or len(t_ref) < 2:
        raise FitError("step comparison: reference edges and offsets differ in number or are too few")
    if step_s == 0:
        raise FitError("step comparison: a zero step")
    count = int(np.sum(t_ref - t_ref[0] <= WINDOW_S + 1e-12))
    if t_ref[count - 1] - t_ref[0] < WINDOW_S - 2 * T_REF:
        raise FitError("step comparison: the transistor run ends before 0.5 us of response")
    if np.isnan(err_s[:count]).any():
        raise FitError("step comparison: a transistor reference edge has no feedback edge")
    _, model = loop.phase_step(fit, ndiv, code, itrim, vctl0, step_s,
                               loop.first_feedback(fit, ndiv, code, vctl0) + WINDOW_S + 3 * T_REF)
    if len(model) < count:
        raise FitError(f"step comparison: the model gave {len(model)} edges, {count} needed")
    return float(100.0 * np.max(np.abs(model[:count] - err_s[:count])) / abs(step_s))
