# -----------------------------------------------------------------------------
# cosim.py  the logic in Icarus around the model's plant
# -----------------------------------------------------------------------------
import heapq
import os
import sys

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from measure import lock_time            # noqa: E402
from model import fit as model_fit       # noqa: E402
from model import plant as model_plant   # noqa: E402

PS             = 1e-12
T_REF_PS       = 20_000      # 50 MHz reference
T_OUT_PS       = 1_000       # the logic's clock insertion and clock-to-output
T_PCLK_PS      = 40_000      # APB clock, 25 MHz
T_RELEASE_PS   = 101_000     # reset held for five reference cycles

T_LOCK_CAP     = 30e-6       # a lock case stops here at the latest
T_AFTER_LOCKED = 2e-6        # and runs on this long in LOCKED
T_CONFIGURE    = 0.4e-6      # APB writes start once the APB reset has released

# Registers
CONFIG, APPLY, STATUS, RESULT = 0x00, 0x04, 0x08, 0x0C
RUN = 1 << 8

# State codes of lq_seq
OFF, BIAS, RING, PARK, SEARCH, LOCKWAIT, TRIM, LOCKED, FAIL = range(9)

# Plant pin: logic port
OUTPUTS = {
    "ring_en": "ring_en",
    "park":    "park",
    "pk_lo":   "pk_lo",
    "pk_hi":   "pk_hi",
    "code":    "b",
    "itrim":   "itrim",
    "rstb":    "rstb",
    "pre_en":  "pre_en",
    "ndiv":    "n",
    "trim":    "t",
    "cmp_clk": "cmp_clk",
}

# Logic signals recorded at each reference period: name, handle path
WATCHED = (
    ("state",     "state_code"),
    ("lock",      "lock"),
    ("cal_fail",  "cal_fail"),
    ("trim_fail", "trim_fail"),
    ("tries",     "tries"),
    ("no_edges",  "no_edges"),
    ("lock_fail", "lock_fail"),
    ("no_gain",   "no_gain"),
)


class BenchError(AssertionError):
    pass


def handle(dut, path):
    node = dut
    for part in path.split("."):
        node = getattr(node, part)
    return node


class Cosim:
    """Plant events drive ref, p, wide and dec; the logic's outputs drive the plant.

    The logic's outputs move only on reference edges, so the plant runs one reference period
    at a time and takes them T_OUT_PS after each rising edge. p[2:0] are driven at each change
    of p3 and at the last change in a period, not at every ring edge: the logic reads them only
    while the prescaler is stopped, and p3 alone clocks its count.
    """

    def __init__(self, dut, tables, seed=1, faults=None, p_delay_s=0.0, p_dither_s=0.0):
        self.dut = dut
        self.fit = model_fit.Fit.from_folder(tables)
        self.plant = model_plant.Plant(self.fit, seed=seed, faults=faults)
        self.rng = np.random.default_rng(seed + 1000)
        self.p_delay_ps = p_delay_s / PS       # may change between periods
        self.p_dither_ps = p_dither_s / PS
        self.now = 0                           # plant time, ps
        self.pins = {}
        self.pending = []                      # (t_ps, order, port, value) not yet driven
        self.order = 0
        self.p_last = 0
        self.trace = {name: [] for name, _ in WATCHED}
        self.outputs = {name: [] for name in OUTPUTS}
        self.violations = []                   # band or N moved outside park
        self.released = False
        self.hooks = []                        # called at each reference period
        self.p3_rises = []                     # plant times of p3's rising edges, ps

    # --- start -------------------------------------------------------------------
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.p.value = 0
        dut.wide.value = 0
        dut.dec.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.pclk.value = 0
        await Timer(1, unit="ps")
        Clock(dut.pclk, T_PCLK_PS, unit="ps").start()
        self.pins = self.read_outputs()
        self.plant.apply(0.0, **self.pins)

    def read_outputs(self):
        values = {}
        for pin, port in OUTPUTS.items():
            try:
                values[pin] = int(getattr(self.dut, port).value)
            except ValueError:
                raise BenchError(f"{port} is unknown at {self.now * PS * 1e6:.3f} us") from None
        return values

    # --- events ------------------------------------------------------------------
    def push(self, t_ps, port, value):
        self.order += 1
        heapq.heappush(self.pending, (t_ps, self.order, port, value))

    def take(self, events):
        p_events = [(t, v) for t, name, v in events if name == "p"]
        last_p = p_events[-1] if p_events else None
        for t, name, value in events:
            t_ps = t / PS
            if name == "ref":
                self.push(round(t_ps), "ref_clk", value)
            elif name in ("wide", "dec"):
                self.push(round(t_ps), name, value)
            elif name == "p":
                if value & 8 and not self.p_last & 8:
                    self.p3_rises = self.p3_rises[-63:] + [t_ps]
                if ((value ^ self.p_last) & 8) or (t, value) == last_p:
                    shift = self.p_delay_ps
                    if self.p_dither_ps:
                        shift += self.p_dither_ps * self.rng.uniform(-1.0, 1.0)
                    self.push(round(t_ps + shift), "p", value)
                    self.p_last = value

    async def drive_until(self, end_ps):
        dut = self.dut
        current = self.now
        while self.pending and self.pending[0][0] <= end_ps:
            t_ps, _, port, value = heapq.heappop(self.pending)
            t_ps = max(t_ps, current)
            if t_ps > current:
                await Timer(t_ps - current, unit="ps")
                current = t_ps
            getattr(dut, port).value = value
        if end_ps > current:
            await Timer(end_ps - current, unit="ps")

    # --- run ----------------------------------------------------------------------
    async def run(self, t_end_s, until=None):
        """Co-simulate to t_end_s, or until until(self) holds at a reference period."""
        end_ps = round(t_end_s / PS)
        while self.now < end_ps:
            k = (self.now - T_OUT_PS) // T_REF_PS + 1
            boundary = k * T_REF_PS + T_OUT_PS
            self.take(self.plant.run_until(boundary * PS))
            await self.drive_until(boundary)
            self.now = boundary
            if not self.released and boundary >= T_RELEASE_PS:
                self.dut.rst_n.value = 1
                self.released = True
            self.sample()
            for hook in self.hooks:
                hook(self)
            if until is not None and until(self):
                return True
        return False

    def sample(self):
        pins = self.read_outputs()
        t = self.now * PS
        changed = {pin: value for pin, value in pins.items() if value != self.pins.get(pin)}
        if changed:
            # Band and ratio move only while parked with the PFD and divider in reset
            if ("code" in changed or "ndiv" in changed) and not (pins["park"] and not pins["rstb"]
                                                                 and self.pins["park"]
                                                                 and not self.pins["rstb"]):
                self.violations.append((t, {k: v for k, v in changed.items()
                                            if k in ("code", "ndiv")}))
            for pin, value in changed.items():
                self.outputs[pin].append((t, value))
            self.plant.apply(t, **changed)
            self.pins = pins
        for name, path in WATCHED:
            try:
                value = int(handle(self.dut, path).value)
            except ValueError:
                raise BenchError(f"{path} is unknown at {t * 1e6:.3f} us") from None
            series = self.trace[name]
            if not series or series[-1][1] != value:
                series.append((t, value))

    # --- what happened ------------------------------------------------------------
    def value(self, name):
        return self.trace[name][-1][1] if self.trace[name] else None

    def first(self, name, value):
        """Time at which the watched signal first took value, or None."""
        return next((t for t, v in self.trace[name] if v == value), None)

    def visits(self, state):
        return sum(1 for _, v in self.trace["state"] if v == state)

    def lock_time(self):
        """Seconds from reset release after which every feedback edge stays within 50 ps."""
        return lock_time(self.plant.edge_errors(), T_RELEASE_PS * PS)

    def internal(self, path):
        return int(handle(self.dut, path).value)

    # --- APB ---------------------------------------------------------------------
    async def apb(self, address, data=None):
        """One APB transfer on pclk; returns (prdata, pslverr)."""
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        result = (int(dut.prdata.value), int(dut.pslverr.value))
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return result


def tables(corner):
    return os.path.join(ROOT, "tests", "cases", f"tables_{corner}")


def microseconds(t):
    return "none" if t is None else f"{t * 1e6:.2f}"


# -----------------------------------------------------------------------------
# Case helpers
# -----------------------------------------------------------------------------
class Checks:
    def __init__(self, dut):
        self.log = dut._log
        self.missed = []

    def __call__(self, held, what):
        if not held:
            self.missed.append(what)
            self.log.error("missed: %s", what)

    def close(self):
        if self.missed:
            raise AssertionError("; ".join(self.missed))


def signed8(value):
    return value - 256 if value & 128 else value


async def configure(sim, ndiv):
    """N over APB while the bias settles: a write of CONFIG, then APPLY."""
    await sim.run(T_CONFIGURE)
    task = cocotb.start_soon(apb_writes(sim, [(CONFIG, ndiv | RUN), (APPLY, 1)]))
    await sim.run(T_CONFIGURE + 1e-6)
    if not task.done():
        raise BenchError("the APB writes did not finish within 1 us")
    errors = task.result()
    if any(errors):
        raise BenchError(f"APB writes answered pslverr {errors}")


async def apb_writes(sim, writes):
    errors = []
    for address, data in writes:
        _, error = await sim.apb(address, data)
        errors.append(error)
    return errors


def after_locked(sim):
    """In LOCKED since its latest entry for T_AFTER_LOCKED."""
    t_entry, state = sim.trace["state"][-1]
    return state == LOCKED and sim.now * PS >= t_entry + T_AFTER_LOCKED


async def apb_reads(sim, addresses):
    values = []
    for address in addresses:
        value, error = await sim.apb(address)
        if error:
            raise BenchError(f"APB read of {address:#x} answered pslverr")
        values.append(value)
    return values
