# -----------------------------------------------------------------------------
# search.py  band search and itrim rules, as the logic keeps them
# -----------------------------------------------------------------------------
from dataclasses import dataclass

from .fit import FREF

WINDOW     = 32     # reference cycles a count
BITS       = 6      # code b[5:0]
ITRIM_MAX  = 15
ITRIM_BASE = 8      # Icp = 100 uA x (8 + itrim) / 16

# Icp kappa held at its aim, kappa taken at the lock frequency (the target count):
# kappa_aim x (pk_hi - pk_lo) = 0.20 /V x 0.4 V = 0.08, so
# 8 + itrim = 16 x 0.08 x goal / (n_hi - n_lo) = GAIN_NUM goal / (GAIN_DEN (n_hi - n_lo))
GAIN_NUM   = 32
GAIN_DEN   = 25
GAIN_TOL   = 12     # held within +-12 % of the aim

# An end band keeps the goal within 0.65 of its count span from vpark to pk_lo (code 0) or
# pk_hi (code 63): the lock control then stays at or above about 0.77 V (at or below about
# 1.05 V) at 1.8 V, leaving the reach to 0.5 V (1.3 V) for 4 % of drift and one count
REACH_NUM  = 13
REACH_DEN  = 20


# -----------------------------------------------------------------------------
# Rules on counts
# -----------------------------------------------------------------------------
def target(ratio):
    """Ring cycles in one window at lock."""
    return WINDOW * ratio


def sar_keep(count, goal):
    """The trial bit stays when its band is not faster than the goal."""
    return count <= goal


def sar(count_at, goal):
    """Successive approximation on b[5:0], most significant bit first."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if sar_keep(count_at(trial), goal):
            code = trial
    return code


def nearest(code, count_code, count_next, goal):
    """The nearer of codes c and c + 1; a tie keeps c."""
    if code >= (1 << BITS) - 1:
        return code
    return code + 1 if abs(count_next - goal) < abs(count_code - goal) else code


def beyond_range(code, count_code, count_neighbour, goal):
    """The goal lies more than half a band beyond code 0 or 63."""
    step = abs(count_neighbour - count_code)
    if code == 0:
        return 2 * (count_code - goal) > step
    if code == (1 << BITS) - 1:
        return 2 * (goal - count_code) > step
    return False


def within_reach(code, count_park, count_lo, count_hi, goal):
    """An end band reaches the goal within 0.65 of its span from vpark to pk_lo or pk_hi."""
    if code == 0:
        return REACH_DEN * (count_park - goal) <= REACH_NUM * (count_park - count_lo)
    if code == (1 << BITS) - 1:
        return REACH_DEN * (goal - count_park) <= REACH_NUM * (count_hi - count_park)
    return True


def itrim_from_counts(goal, count_lo, count_hi):
    """itrim nearest the aim, clamped to 0..15; None when the band shows no gain."""
    spread = count_hi - count_lo
    if spread <= 0:
        return None
    numerator = GAIN_NUM * goal
    denominator = GAIN_DEN * spread
    steps = (2 * numerator + denominator) // (2 * denominator)
    return min(ITRIM_MAX, max(0, steps - ITRIM_BASE))


def gain_held(goal, count_lo, count_hi, itrim):
    """Icp kappa within GAIN_TOL % of the aim: |25 (8 + i) dn - 32 goal| <= 0.12 x 32 goal."""
    error = GAIN_DEN * (ITRIM_BASE + itrim) * (count_hi - count_lo) - GAIN_NUM * goal
    return 100 * abs(error) <= GAIN_TOL * GAIN_NUM * goal


# -----------------------------------------------------------------------------
# The search on the fitted ring
# -----------------------------------------------------------------------------
def count(f_hz):
    """Ring rising edges in one window, to one ring cycle."""
    return int(WINDOW * f_hz / FREF)


@dataclass(frozen=True)
class Choice:
    ratio:      int
    code:       int
    itrim:      int
    count_park: int
    count_lo:   int
    count_hi:   int
    cal_fail:   bool
    gain_held:  bool


def choose(fit, ratio, ring_f=None):
    """Band and itrim that the search leaves at this ratio; ring_f(code, v) defaults to the fit's."""
    ring_f = ring_f or fit.ring.f
    corner = fit.corner
    goal = target(ratio)

    def count_at(code, level=corner.vpark):
        return count(float(ring_f(code, level)))

    found = sar(count_at, goal)
    top = (1 << BITS) - 1
    neighbour = found + 1 if found < top else found - 1
    beyond = beyond_range(found, count_at(found), count_at(neighbour), goal)
    code = found
    if found < top:
        code = nearest(found, count_at(found), count_at(found + 1), goal)

    # Chosen band at the three park levels
    n_park = count_at(code)
    n_lo = count_at(code, corner.vpark_lo)
    n_hi = count_at(code, corner.vpark_hi)
    itrim = itrim_from_counts(goal, n_lo, n_hi)
    if itrim is None:
        return Choice(ratio, code, ITRIM_BASE, n_park, n_lo, n_hi, True, False)
    failed = beyond and not within_reach(found, n_park, n_lo, n_hi, goal)
    return Choice(ratio, code, itrim, n_park, n_lo, n_hi, failed,
                  gain_held(goal, n_lo, n_hi, itrim))
