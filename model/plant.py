# -----------------------------------------------------------------------------
# plant.py  analog side of the logic bench
# -----------------------------------------------------------------------------
import numpy as np

from .edges import Engine

FB_JITTER_S     = 1e-12    # feedback edge jitter, rms
CMP_DELAY_S     = 1e-9     # cmp_clk rise to dec
QUAD_STEP_DEG   = 0.4      # quadrature moved by one trim step, t6 low
QUAD_RAW_DEG    = 4.0      # untrimmed error drawn within +-this
CMP_NOISE_DEG   = 0.1      # comparator noise, rms

PINS   = ("ring_en", "park", "pk_lo", "pk_hi", "code", "itrim", "rstb", "pre_en", "ndiv", "trim",
          "cmp_clk")
FAULTS = ("dead_ring", "stuck_dec", "slip_at_s", "kick_at_s", "ring_scale")


class Plant:
    """Ring, pump, filter, PFD, dividers and quadrature path behind the logic's pins.

    Events come back from run_until as (t_s, name, value) in time order:
      ref   0/1 at the reference pin
      p     prescaler state after each ring rising edge while pre_en is high (it holds otherwise)
      wide  0/1
      dec   comparator decision, CMP_DELAY_S after each cmp_clk rise
      fb    1 at each feedback edge at the PFD's flops
    """

    def __init__(self, fit, seed=1, faults=None):
        faults = dict(faults or {})
        unknown = set(faults) - set(FAULTS)
        if unknown:
            raise ValueError(f"unknown faults: {', '.join(sorted(unknown))}")
        self.fit = fit
        self.faults = faults
        self.rng = np.random.default_rng(seed)
        self.engine = Engine(fit, self.rng, FB_JITTER_S)
        self.engine.scale = float(faults.get("ring_scale", 1.0))
        self.engine.start = fit.ring_start
        self.engine.skip_after = faults.get("slip_at_s")
        if "kick_at_s" in faults:
            t_kick, volts = faults["kick_at_s"]
            self.engine.at(t_kick, "kick", float(volts))
        self.quad_raw = QUAD_RAW_DEG * self.rng.uniform(-1.0, 1.0)
        self.pins = dict(ring_en=0, park=0, pk_lo=0, pk_hi=0, code=0, itrim=8, rstb=0, pre_en=0,
                         ndiv=12, trim=0, cmp_clk=0)
        self.engine.ndiv = 12
        self.engine.start_reference(0.0)

    # --- quadrature path -------------------------------------------------------
    def quad_error_deg(self, trim):
        """I-to-Q lag less 90 degrees, rising linearly with t[5:0] through zero near mid-scale;
        t6 doubles the step."""
        step = QUAD_STEP_DEG * (2 if trim & 64 else 1)
        return self.quad_raw + step * ((trim & 63) - 32)

    def _decide(self):
        if "stuck_dec" in self.faults:
            return int(self.faults["stuck_dec"])
        noise = CMP_NOISE_DEG * self.rng.standard_normal()
        return int(self.quad_error_deg(self.pins["trim"]) + noise > 0)

    # --- pins -----------------------------------------------------------------
    def apply(self, t_s, **pins):
        """Logic outputs that changed at t_s."""
        unknown = set(pins) - set(PINS)
        if unknown:
            raise ValueError(f"unknown pins: {', '.join(sorted(unknown))}")
        engine = self.engine
        if t_s < engine.t:
            raise ValueError(f"apply at {t_s:.4e} s, before the plant's time {engine.t:.4e} s")
        engine.run(t_s)
        before = dict(self.pins)
        self.pins.update({name: int(value) for name, value in pins.items()})
        now = self.pins

        engine.ring_on = bool(now["ring_en"]) and not self.faults.get("dead_ring", False)
        if now["ring_en"] and not before["ring_en"]:
            engine.t_on = t_s
        engine.code = min(63, max(0, now["code"]))
        engine.itrim = min(15, max(0, now["itrim"]))
        engine.ndiv = min(12, max(6, now["ndiv"]))
        engine.prescale = bool(now["pre_en"])
        engine.park = (self.fit.corner.park_level(now["pk_lo"], now["pk_hi"])
                       if now["park"] else None)
        if now["rstb"] and not before["rstb"]:
            engine.release()
        elif not now["rstb"] and before["rstb"]:
            engine.hold()
        if now["cmp_clk"] and not before["cmp_clk"]:
            engine.at(t_s + CMP_DELAY_S, "dec", self._decide())

    def run_until(self, t_s):
        """Events from the last call up to t_s, in time order."""
        self.engine.run(t_s)
        events, self.engine.out = self.engine.out, []
        events.sort(key=lambda event: event[0])
        return events

    def edge_errors(self):
        """(t_ref, fb - ref) of every reference edge since release; nan where no fb edge pairs."""
        refs, errors = self.engine.pairs(until=self.engine.t)
        return list(zip(refs.tolist(), errors.tolist()))

    @property
    def vctl(self):
        return self.engine.vctl
