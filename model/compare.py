# -----------------------------------------------------------------------------
# compare.py  model against the transistor loop on one phase step
# -----------------------------------------------------------------------------
import numpy as np

from . import loop
from .edges import T_REF
from .fit import FREF, FitError

WINDOW_S = 0.5e-6       # first part of the response compared
CHUNK_S  = 2e-9         # the ring's creep ratio is held this long


def creeping_step(fit, ndiv, code, itrim, vctl0, step_s, t_end_s, creep):
    """loop.phase_step with the ring's frequency scaled by creep = (t from release, ratio)."""
    t_creep, ratio = (np.asarray(x, float) for x in creep)
    if len(t_creep) < 2 or len(t_creep) != len(ratio) or np.any(np.diff(t_creep) <= 0):
        raise FitError("step comparison: the creep needs rising times and a ratio at each")
    if np.any(ratio <= 0):
        raise FitError("step comparison: a creep ratio is not positive")
    engine = loop.preset(fit, ndiv, code, itrim, vctl0)
    t_first = loop.first_feedback(fit, ndiv, code, vctl0) - step_s
    if t_first - fit.delays.ref < 0:
        raise FitError(f"a step of {step_s * 1e9:.2f} ns puts the reference before release")
    engine.start_reference(t_first - fit.delays.ref)
    for t_stop in np.append(np.arange(CHUNK_S, t_end_s, CHUNK_S), t_end_s):
        engine.scale = float(np.interp(t_stop - CHUNK_S / 2, t_creep, ratio))
        engine.run(t_stop)
    refs, errors = engine.pairs(until=t_end_s)
    if len(refs) == 0 or np.isnan(errors).any():
        raise FitError("phase step: a reference edge found no feedback edge")
    return refs, errors


def step_error(fit, ndiv, code, itrim, vctl0, step_s, t_ref, err_s, vctl_end=None, creep=None):
    """Largest |model - transistor| over the first 0.5 us, percent of the step.

    t_ref and err_s are the transistor run's reference edges and fb - ref at the PFD's flops,
    from the first edge of the step on; the model starts from the same preset and step. Given
    vctl_end, the transistor run's control at lock, the model starts as far from its own lock
    control as the transistor run started from its own. Given creep, (time from release, ratio),
    the model's ring runs at its table's frequency times that ratio: a ring measured from its
    start, whose frequency at a fixed control moves away from the table while the step settles.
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
    t_end = loop.first_feedback(fit, ndiv, code, vctl0) + WINDOW_S + 3 * T_REF
    if creep is None:
        _, model = loop.phase_step(fit, ndiv, code, itrim, vctl0, step_s, t_end)
    else:
        _, model = creeping_step(fit, ndiv, code, itrim, vctl0, step_s, t_end, creep)
    if len(model) < count:
        raise FitError(f"step comparison: the model gave {len(model)} edges, {count} needed")
    return float(100.0 * np.max(np.abs(model[:count] - err_s[:count])) / abs(step_s))
