# -----------------------------------------------------------------------------
# edges.py  event engine: PFD, pump, filter, ring and divider
# -----------------------------------------------------------------------------
import heapq
import math

import numpy as np

from .fit import FREF

T_REF      = 1.0 / FREF
STEP_IDLE  = 10e-9      # longest interval without an event
STEP_PUMP  = 1e-9       # while one pump current flows alone
STEP_GRID  = 0.25e-9    # grid that times the prescaler's edges
WIDE_S     = 1e-9       # up or dn longer than this raises wide
TAU_PARK   = 75e-9      # park buffer: six time constants in 0.45 us

_nodes, _weights = np.polynomial.legendre.leggauss(8)
GAUSS_X = 0.5 * (_nodes + 1.0)
GAUSS_W = 0.5 * _weights


# -----------------------------------------------------------------------------
# Filter between events
# -----------------------------------------------------------------------------
def filter_at(lpf, vctl, vc1, current, tau, park=None):
    """vctl and vc1 after tau with a constant pump current, or with the park buffer driving."""
    if park is not None:
        decay = np.exp(-tau / TAU_PARK)
        return park + (vctl - park) * decay, park + (vc1 - park) * decay
    mean = (lpf.c2 * vctl + lpf.c1 * vc1 + current * tau) / lpf.c_total
    diff_end = current * lpf.r * lpf.c1 / lpf.c_total
    diff = diff_end + (vctl - vc1 - diff_end) * np.exp(-lpf.rate * tau)
    return mean + lpf.c1 / lpf.c_total * diff, mean - lpf.c2 / lpf.c_total * diff


# -----------------------------------------------------------------------------
# Engine
# -----------------------------------------------------------------------------
class Engine:
    """Reference, PFD, pump, filter and ring as events; the filter exact between them."""

    def __init__(self, fit, rng=None, fb_jitter_s=0.0):
        self.fit = fit
        self.rng = rng
        self.fb_jitter = fb_jitter_s
        self.t = 0.0
        self.vctl = 0.0
        self.vc1 = 0.0
        self.phase = 0.0            # ring cycles
        self.code = 0
        self.itrim = 8
        self.ndiv = 12
        self.scale = 1.0
        self.start = None           # RingStart; None starts the ring settled
        self.t_on = None            # ring_en's rise
        self.start_factor = 1.0
        self.ring_on = False
        self.park = None            # park level, V, while parked
        self.released = False       # PFD and divider out of reset
        self.prescale = False
        self.p = 0
        self.fb_target = None       # ring phase of the next feedback edge
        self.skip_after = None      # cycle slip: drop the first feedback edge from this time
        self.up = self.dn = False
        self.t_up = self.t_dn = 0.0
        self.i_overlap = 0.0
        self.wide = 0
        self.pulse = 0              # pulse number, ties wide's checks to their pulse
        self.epoch = 0              # reset number, voids the PFD's pending events
        self.queue = []
        self.count = 0
        self.out = []
        self.ref_flops = []
        self.fb_flops = []

    # --- queue ---------------------------------------------------------------
    def at(self, t, kind, value=None):
        self.count += 1
        heapq.heappush(self.queue, (t, self.count, kind, value))

    def emit(self, t, name, value):
        self.out.append((t, name, value))

    def start_reference(self, t_first_rise):
        self.at(t_first_rise, "ref_pin", 1)

    # --- ring and pump -------------------------------------------------------
    def running(self):
        return self.ring_on and self.scale > 0

    def f(self, v):
        return self.scale * self.start_factor * self.fit.ring.f(self.code, v)

    def current(self):
        if self.park is not None or not self.released or not (self.up or self.dn):
            return 0.0
        if self.up and self.dn:
            return self.i_overlap
        pump = self.fit.pump
        if self.up:
            return pump.i_up(self.vctl, self.itrim)
        return -pump.i_dn(self.vctl, self.itrim)

    def _state(self, current, tau):
        return filter_at(self.fit.lpf, self.vctl, self.vc1, current, tau, self.park)

    def _gain(self, current, tau):
        """Ring cycles gained over tau from now."""
        v, _ = self._state(current, tau * GAUSS_X)
        return tau * float(np.dot(GAUSS_W, self.f(v)))

    def _time_to(self, current, cycles, dt):
        """Time from now at which the ring has gained `cycles`, within dt."""
        tau = min(dt, cycles / float(self.f(self.vctl)))
        for _ in range(30):
            v, _ = self._state(current, tau)
            step = (self._gain(current, tau) - cycles) / float(self.f(v))
            tau = min(dt, max(0.0, tau - step))
            if abs(step) < 1e-17:
                break
        return tau

    def _edge_times(self, current, dt, first, last):
        """Times from now of ring rising edges first..last (ring phases, integers)."""
        pieces = max(2, int(math.ceil(dt / STEP_GRID)))
        h = dt / pieces
        starts = np.arange(pieces) * h
        v, _ = self._state(current, (starts[:, None] + h * GAUSS_X[None, :]).ravel())
        gains = h * (self.f(v).reshape(pieces, -1) @ GAUSS_W)
        phases = self.phase + np.concatenate(([0.0], np.cumsum(gains)))
        return np.interp(np.arange(first, last + 1), phases, np.append(starts, dt))

    def _move(self, t_next):
        """Advance to t_next or to the next feedback ring edge before it."""
        dt = t_next - self.t
        current = self.current()
        # the start curve moves over microseconds: one factor a step of at most STEP_IDLE
        if self.start is not None and self.t_on is not None:
            self.start_factor = self.start.ratio(self.t + 0.5 * dt - self.t_on)
        if self.running():
            gain = self._gain(current, dt)
            if self.fb_target is not None and self.phase + gain >= self.fb_target:
                dt = self._time_to(current, self.fb_target - self.phase, dt)
                gain = self.fb_target - self.phase
                self._prescale(current, dt, self.phase + gain)
                self._step(current, dt, gain)
                self._feedback_edge()
                return
            self._prescale(current, dt, self.phase + gain)
        else:
            gain = 0.0
        self._step(current, dt, gain)

    def _step(self, current, dt, gain):
        self.vctl, self.vc1 = (float(x) for x in self._state(current, dt))
        self.phase += gain
        self.t += dt

    def _prescale(self, current, dt, phase_end):
        if not self.prescale:
            return
        first, last = math.floor(self.phase) + 1, math.floor(phase_end)
        if last < first:
            return
        for tau in self._edge_times(current, dt, first, last):
            self.p = (self.p + 1) & 15
            self.emit(self.t + float(tau), "p", self.p)

    def _feedback_edge(self):
        self.fb_target += 2 * self.ndiv
        if self.skip_after is not None and self.t >= self.skip_after:
            self.skip_after = None
            return
        jitter = self.fb_jitter * self.rng.standard_normal() if self.fb_jitter else 0.0
        self.at(self.t + self.fit.delays.fb(self.ndiv) + jitter, "fb_flop", self.epoch)

    # --- PFD ----------------------------------------------------------------
    def release(self):
        self.released = True
        self.fb_target = math.floor(self.phase) + 2 * self.ndiv

    def hold(self):
        self.released = False
        self.fb_target = None
        self.up = self.dn = False
        self.epoch += 1
        if self.wide:
            self.wide = 0
            self.emit(self.t, "wide", 0)

    def _pfd(self, side):
        if side == "up":
            if self.up:
                return
            self.up, self.t_up = True, self.t
        else:
            if self.dn:
                return
            self.dn, self.t_dn = True, self.t
        if self.up != self.dn:
            self.pulse += 1
            self.at(self.t + WIDE_S, "wide_check", (self.epoch, self.pulse))
            return
        offset = self.t_dn - self.t_up
        reset = self.fit.delays.reset
        self.i_overlap = self.fit.pump.excess(offset, self.vctl, self.itrim) / reset
        self.at(self.t + reset, "reset", self.epoch)

    # --- events --------------------------------------------------------------
    def _event(self, kind, value):
        if kind == "ref_pin":
            self.emit(self.t, "ref", value)
            if value:
                self.at(self.t + self.fit.delays.ref, "ref_flop", None)
            self.at(self.t + 0.5 * T_REF, "ref_pin", 1 - value)
        elif kind == "ref_flop":
            if self.released:
                self.ref_flops.append(self.t)
                self._pfd("up")
        elif kind == "fb_flop":
            if value == self.epoch and self.released:
                self.fb_flops.append(self.t)
                self.emit(self.t, "fb", 1)
                self._pfd("dn")
        elif kind == "reset":
            if value == self.epoch:
                self.up = self.dn = False
                if self.wide:
                    self.at(self.t + WIDE_S, "wide_off", (self.epoch, self.pulse))
        elif kind == "wide_check":
            if value == (self.epoch, self.pulse) and (self.up != self.dn) and not self.wide:
                self.wide = 1
                self.emit(self.t, "wide", 1)
        elif kind == "wide_off":
            if value == (self.epoch, self.pulse) and self.wide and not (self.up or self.dn):
                self.wide = 0
                self.emit(self.t, "wide", 0)
        elif kind == "kick":
            self.vctl += value
        elif kind == "dec":
            self.emit(self.t, "dec", value)

    def run(self, t_end):
        """Advance to t_end, handling every event up to it."""
        while True:
            t_event = self.queue[0][0] if self.queue else math.inf
            if t_event <= self.t:
                _, _, kind, value = heapq.heappop(self.queue)
                self._event(kind, value)
                continue
            if self.t >= t_end:
                return
            alone = self.released and self.park is None and (self.up != self.dn)
            cap = STEP_PUMP if alone else STEP_IDLE
            self._move(min(t_end, t_event, self.t + cap))

    # --- edge pairs -----------------------------------------------------------
    def pairs(self, until=None):
        """(ref edge, fb - ref) at the PFD's flops; nan where no fb edge lies within T/2."""
        refs = np.array(self.ref_flops)
        fbs = np.array(self.fb_flops)
        if until is not None:
            refs = refs[refs <= until - 0.5 * T_REF]
        if len(refs) == 0:
            return refs, refs.copy()
        if len(fbs) == 0:
            return refs, np.full(len(refs), np.nan)
        index = np.searchsorted(fbs, refs)
        before = fbs[np.clip(index - 1, 0, len(fbs) - 1)]
        after = fbs[np.clip(index, 0, len(fbs) - 1)]
        nearest = np.where(np.abs(before - refs) <= np.abs(after - refs), before, after)
        error = nearest - refs
        return refs, np.where(np.abs(error) < 0.5 * T_REF, error, np.nan)
