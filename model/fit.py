# -----------------------------------------------------------------------------
# fit.py  one corner's block tables, read and fitted
# -----------------------------------------------------------------------------
import csv
import math
import os
import re

import numpy as np

FREF           = 50e6      # reference, Hz
CODES          = 64
FIT_RMS_MAX    = 0.01      # rms misfit of a band's curve, share of its frequency
PUMP_FADE_V    = 0.2       # pump current falls to zero this far beyond its table
GAIN_SPAN_S    = 0.3e-9    # offsets that set the pump's short-pulse gain


class FitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# CSV readers
# -----------------------------------------------------------------------------
def _rows(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise FitError(f"{name} is missing in {folder}")
    with open(path, newline="") as handle:
        rows = [(n, [cell.strip() for cell in row])
                for n, row in enumerate(csv.reader(handle), 1)
                if row and not row[0].lstrip().startswith("#")]
    if len(rows) < 2:
        raise FitError(f"{name}: no data rows")
    return rows


def _number(name, line, text):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{name} line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} line {line}: '{text}' is not finite")
    return value


def read_columns(folder, name, required):
    """Numeric columns by header name; every row complete and every cell a number."""
    rows = _rows(folder, name)
    header = rows[0][1]
    missing = [column for column in required if column not in header]
    if missing:
        raise FitError(f"{name}: column {', '.join(missing)} missing")
    columns = {column: [] for column in header}
    for line, row in rows[1:]:
        if len(row) != len(header):
            raise FitError(f"{name} line {line}: {len(row)} fields against {len(header)} in the header")
        for column, text in zip(header, row):
            columns[column].append(_number(name, line, text))
    return {column: np.array(values) for column, values in columns.items()}


def read_pairs(folder, name):
    """name,value rows; a header line whose value is not a number is skipped."""
    rows = _rows(folder, name)
    pairs = {}
    for k, (line, row) in enumerate(rows):
        if len(row) != 2:
            raise FitError(f"{name} line {line}: {len(row)} fields, expected name and value")
        if k == 0:
            try:
                float(row[1])
            except ValueError:
                continue
        pairs[row[0]] = _number(name, line, row[1])
    if not pairs:
        raise FitError(f"{name}: no values")
    return pairs


def _need(pairs, name, keys):
    missing = [key for key in keys if key not in pairs]
    if missing:
        raise FitError(f"{name}: {', '.join(missing)} missing")
    return [pairs[key] for key in keys]


# -----------------------------------------------------------------------------
# Ring: f(code, vctl) a band
# -----------------------------------------------------------------------------
class Ring:
    """Least-squares cubic in vctl per band (quadratic from three controls), continued by its end
    slope; a quadratic stands in where the cubic does not rise everywhere."""

    def __init__(self, vctl, f_hz, codes=None):
        vctl = np.asarray(vctl, float)
        f_hz = np.asarray(f_hz, float)
        codes = list(range(CODES)) if codes is None else [int(c) for c in codes]
        if (len(set(codes)) != len(codes) or not codes
                or not all(0 <= c < CODES for c in codes)):
            raise FitError(f"ring: codes must be distinct, within 0 to {CODES - 1}")
        if f_hz.shape != (len(codes), len(vctl)) or len(vctl) < 3:
            raise FitError(f"ring: need {len(codes)} codes at three or more controls, "
                           f"got {f_hz.shape}")
        if np.any(f_hz <= 0):
            raise FitError("ring: a frequency is not positive")
        self.vctl = vctl
        self.codes = codes
        self.table = np.full((CODES, len(vctl)), np.nan)
        self.table[codes] = f_hz
        self.v_low, self.v_high = float(vctl.min()), float(vctl.max())
        self.v_mid = 0.5 * (self.v_low + self.v_high)
        # codes not measured stay NaN, and _poly refuses them
        self.coef = np.full((CODES, 4), np.nan)
        for code in codes:
            self.coef[code] = self._fit_band(code)
        every = range(CODES)
        self.f_low = np.array([self._poly(c, self.v_low, True) for c in every])
        self.f_high = np.array([self._poly(c, self.v_high, True) for c in every])
        self.s_low = np.array([self._dpoly(c, self.v_low, True) for c in every])
        self.s_high = np.array([self._dpoly(c, self.v_high, True) for c in every])

    def _fit_band(self, code):
        x = self.vctl - self.v_mid
        y = self.table[code]
        grid = np.linspace(self.v_low, self.v_high, 41) - self.v_mid
        for degree in ((3, 2) if len(x) >= 5 else (2,)):
            coef = np.polynomial.polynomial.polyfit(x, y, degree)
            rms = np.sqrt(np.mean((np.polynomial.polynomial.polyval(x, coef) - y) ** 2))
            slope = np.polynomial.polynomial.polyval(grid, np.polynomial.polynomial.polyder(coef))
            if rms <= FIT_RMS_MAX * y.mean() and slope.min() > 0:
                return np.pad(coef, (0, 4 - len(coef)))
        raise FitError(f"ring: code {code}: no rising curve fits f = {np.round(y / 1e6, 1).tolist()} MHz")

    def _measured(self, code):
        if np.isnan(self.coef[code, 0]):
            raise FitError(f"ring: code {code} was not measured")

    def _poly(self, code, v, nan_ok=False):
        if not nan_ok:
            self._measured(code)
        c0, c1, c2, c3 = self.coef[code]
        x = v - self.v_mid
        return c0 + x * (c1 + x * (c2 + x * c3))

    def _dpoly(self, code, v, nan_ok=False):
        if not nan_ok:
            self._measured(code)
        _, c1, c2, c3 = self.coef[code]
        x = v - self.v_mid
        return c1 + x * (2 * c2 + x * 3 * c3)

    def f(self, code, v):
        """Ring frequency, Hz; linear beyond the measured controls, never below 1 % of f(0.5 V)."""
        inside = np.clip(v, self.v_low, self.v_high)
        f = (self._poly(code, inside)
             + np.minimum(v - self.v_low, 0.0) * self.s_low[code]
             + np.maximum(v - self.v_high, 0.0) * self.s_high[code])
        return np.maximum(f, 0.01 * self.f_low[code])

    def slope(self, code, v):
        """Local df/dvctl, Hz/V."""
        self._measured(code)
        if v < self.v_low:
            return float(self.s_low[code])
        if v > self.v_high:
            return float(self.s_high[code])
        return float(self._dpoly(code, v))

    def kappa(self, code, v):
        """Local (1/f) df/dvctl, 1/V."""
        return self.slope(code, v) / float(self.f(code, v))

    def vctl_for(self, code, f_hz):
        """Control that gives f_hz in this band (continued linearly beyond the table)."""
        lo, hi = self.v_low - 2.0, self.v_high + 2.0
        if not (self.f(code, lo) <= f_hz <= self.f(code, hi)):
            raise FitError(f"ring: code {code} never reaches {f_hz / 1e6:.1f} MHz")
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            if self.f(code, mid) < f_hz:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


# -----------------------------------------------------------------------------
# Pump: current against vctl, charge of short pulses
# -----------------------------------------------------------------------------
def _bracket(axis, x):
    """Indices and weight of x between two axis points, held at the ends."""
    if len(axis) == 1 or x <= axis[0]:
        return 0, 0, 0.0
    if x >= axis[-1]:
        return len(axis) - 1, len(axis) - 1, 0.0
    k = int(np.searchsorted(axis, x)) - 1
    return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])


class Pump:
    """Up and down currents a trim and control; charge a pulse from its offset."""

    def __init__(self, table, charge):
        self.trims = np.unique(table["itrim"])
        self.v_axis = np.unique(table["vctl_v"])
        if len(self.v_axis) < 2:
            raise FitError("pump_table.csv: fewer than two controls")
        shape = (len(self.trims), len(self.v_axis))
        self.i_up_grid = self._grid(table, "i_up_ua", shape, "pump_table.csv") * 1e-6
        self.i_dn_grid = self._grid(table, "i_dn_ua", shape, "pump_table.csv") * 1e-6
        if np.any(self.i_up_grid <= 0) or np.any(self.i_dn_grid <= 0):
            raise FitError("pump_table.csv: a pump current is zero or of the wrong sign")

        self.q_trims = np.unique(charge["itrim"])
        self.q_vctl = np.unique(charge["vctl_v"])
        self.q_offset = np.unique(charge["phase_err_ps"]) * 1e-12
        if self.q_offset.min() >= 0 or self.q_offset.max() <= 0:
            raise FitError("pump_charge.csv: offsets of both signs needed")
        grid = np.full((len(self.q_trims), len(self.q_vctl), len(self.q_offset)), np.nan)
        for trim, v, e, q in zip(charge["itrim"], charge["vctl_v"], charge["phase_err_ps"],
                                 charge["charge_fc"]):
            grid[np.searchsorted(self.q_trims, trim), np.searchsorted(self.q_vctl, v),
                 np.searchsorted(self.q_offset, e * 1e-12)] = q * 1e-15
        if np.isnan(grid).any():
            raise FitError("pump_charge.csv: not a full grid of itrim, vctl and offset")
        late, early = grid[..., -1], grid[..., 0]
        if np.any(late <= 0) or np.any(early >= 0):
            raise FitError("pump_charge.csv: the charge does not follow the sign of fb - ref")
        # charge beyond single-current flow: reset overlap, edges, mismatch
        self.q_excess = np.empty_like(grid)
        for a, trim in enumerate(self.q_trims):
            for b, v in enumerate(self.q_vctl):
                up, dn = self.i_up(v, trim), self.i_dn(v, trim)
                single = np.where(self.q_offset >= 0, up * self.q_offset, dn * self.q_offset)
                self.q_excess[a, b] = (grid[a, b] - single) / self._scale(trim)
        self.q_grid = grid

    @staticmethod
    def _scale(trim):
        return (8.0 + trim) / 16.0

    def _grid(self, table, column, shape, name):
        grid = np.full(shape, np.nan)
        for trim, v, value in zip(table["itrim"], table["vctl_v"], table[column]):
            grid[np.searchsorted(self.trims, trim), np.searchsorted(self.v_axis, v)] = abs(value)
        if np.isnan(grid).any():
            raise FitError(f"{name}: not a full grid of itrim and vctl")
        return grid

    def _current(self, grid, v, trim, falls_above):
        a, b, w = _bracket(self.trims, trim)
        row = (1 - w) * grid[a] + w * grid[b]
        nearest = self.trims[a] if w < 0.5 else self.trims[b]
        if not self.trims[0] <= trim <= self.trims[-1]:
            row = row * self._scale(trim) / self._scale(nearest)
        current = float(np.interp(v, self.v_axis, row))
        beyond = v - self.v_axis[-1] if falls_above else self.v_axis[0] - v
        return current * min(1.0, max(0.0, 1.0 - beyond / PUMP_FADE_V))

    def i_up(self, v, trim):
        """Up current into vctl, A."""
        return self._current(self.i_up_grid, v, trim, True)

    def i_dn(self, v, trim):
        """Down current out of vctl, A (a magnitude)."""
        return self._current(self.i_dn_grid, v, trim, False)

    def excess(self, offset, v, trim):
        """Net pulse charge beyond the single current's, C, for fb - ref = offset."""
        a, b, wa = _bracket(self.q_trims, trim)
        c, d, wc = _bracket(self.q_vctl, v)
        e = float(np.clip(offset, self.q_offset[0], self.q_offset[-1]))
        total = 0.0
        for k, wk in ((a, 1 - wa), (b, wa)):
            for m, wm in ((c, 1 - wc), (d, wc)):
                if wk * wm:
                    total += wk * wm * float(np.interp(e, self.q_offset, self.q_excess[k, m]))
        return total * self._scale(trim)

    def charge(self, offset, v, trim):
        """Net charge into vctl of one pulse, C; single current beyond the table's offsets."""
        single = self.i_up(v, trim) * offset if offset >= 0 else self.i_dn(v, trim) * offset
        return single + self.excess(offset, v, trim)

    def gain(self, v, trim):
        """Short-pulse pump gain dQ/d(fb - ref), A, from the offsets within GAIN_SPAN_S."""
        near = self.q_offset[np.abs(self.q_offset) <= GAIN_SPAN_S]
        if (near > 0).sum() < 1 or (near < 0).sum() < 1:
            near = np.concatenate([self.q_offset[self.q_offset < 0][-2:],
                                   self.q_offset[self.q_offset > 0][:2]])
        q = np.array([self.charge(e, v, trim) for e in near])
        return float(np.polyfit(near, q, 1)[0])


# -----------------------------------------------------------------------------
# Filter, delays, corner
# -----------------------------------------------------------------------------
class Filter:
    def __init__(self, r, c1, c2):
        if min(r, c1, c2) <= 0:
            raise FitError("lpf.csv: R, C1 and C2 must be positive")
        self.r, self.c1, self.c2 = r, c1, c2
        self.c_total = c1 + c2
        self.rate = self.c_total / (r * c1 * c2)       # 1 / tau2
        self.tau_zero = r * c1


class Delays:
    """Ring edge to fb at the PFD's flops a ratio; reference pin to refs; reset."""

    def __init__(self, pairs):
        self.fb_by_n = {}
        self.ref = None
        self.reset = None
        for name, value in pairs.items():
            low = name.lower()
            if not 0 < value < 20e-9:
                raise FitError(f"delays.csv: {name} = {value} s is not a delay")
            if "reset" in low:
                self.reset = value
            elif "ref" in low:
                self.ref = value
            else:
                match = re.search(r"n_?(\d+)", low)
                if match:
                    self.fb_by_n[int(match.group(1))] = value
        if self.ref is None or self.reset is None or not self.fb_by_n:
            raise FitError("delays.csv: needs the reference delay, the PFD reset and the feedback "
                           "delay at N")

    def fb(self, ndiv):
        ns = sorted(self.fb_by_n)
        return float(np.interp(ndiv, ns, [self.fb_by_n[n] for n in ns]))


class Corner:
    def __init__(self, pairs):
        self.vdd, self.temp, self.vpark, self.vpark_lo, self.vpark_hi = _need(
            pairs, "corner.csv", ("vdd_v", "temp_c", "vpark_v", "vpark_lo_v", "vpark_hi_v"))

    def park_level(self, pk_lo, pk_hi):
        if pk_lo:
            return self.vpark_lo
        if pk_hi:
            return self.vpark_hi
        return self.vpark


# -----------------------------------------------------------------------------
# Drift and noise
# -----------------------------------------------------------------------------
class Drift:
    """Ring frequency at the supply and temperature ends, as a ratio to the corner's."""

    def __init__(self, columns, ring):
        self.ends = sorted({(float(vdd), float(temp))
                            for vdd, temp in zip(columns["vdd_v"], columns["temp_c"])})
        if len(self.ends) < 2:
            raise FitError("ring_drift.csv: fewer than two supply and temperature points")
        self.ring = ring
        self.points = {}
        self._curves = {}
        for code, v, vdd, temp, f in zip(columns["code"], columns["vctl_v"], columns["vdd_v"],
                                         columns["temp_c"], columns["f_mhz"]):
            if f <= 0:
                raise FitError("ring_drift.csv: a frequency is not positive")
            self.points.setdefault((float(vdd), float(temp)), {}).setdefault(int(code), []).append((v, f * 1e6))

    def ratio(self, end, code, v):
        """f at this end over f at the corner, at (code, v): linear in vctl and in code."""
        key = (end, code)
        if key not in self._curves:
            by_code = self.points[end]
            codes = sorted(by_code)
            controls = np.array(sorted({v for c in codes for v, _ in by_code[c]}))
            rows = []
            for c in codes:
                points = sorted(by_code[c])
                vs = np.array([p[0] for p in points])
                ratios = np.array([f / float(self.ring.f(c, v)) for v, f in points])
                rows.append(np.interp(controls, vs, ratios))
            rows = np.array(rows)
            self._curves[key] = (controls, np.array([np.interp(code, codes, rows[:, k])
                                                     for k in range(len(controls))]))
        controls, ratios = self._curves[key]
        return np.interp(v, controls, ratios)

    def f(self, end, code, v):
        return self.ring.f(code, v) * self.ratio(end, code, v)


NOISE_COLUMNS = ("f_hz", "ring_sphi_rad2_hz", "ib_ring_sin_a2_hz", "cp_sin_a2_hz",
                 "ref_div_sphi_rad2_hz")
NOISE_PARAMS = ("kvco_hz_v", "kib_hz_a", "f_ring_hz", "r_ohm", "temp_k")


class RingStart:
    """Ring frequency over its settled frequency, by time since ring_en; 1 after the table."""

    def __init__(self, columns):
        self.t = columns["t_us"] * 1e-6
        self.ratio_table = columns["f_ratio"]
        if len(self.t) < 2 or self.t[0] < 0 or np.any(np.diff(self.t) <= 0):
            raise FitError("ring_start.csv: times must rise from zero or later")
        if np.any(self.ratio_table <= 0):
            raise FitError("ring_start.csv: a frequency ratio is not positive")

    def ratio(self, t_s):
        return float(np.interp(t_s, self.t, self.ratio_table, left=self.ratio_table[0], right=1.0))


class Noise:
    def __init__(self, columns, params):
        self.f = columns["f_hz"]
        if len(self.f) < 4 or np.any(np.diff(self.f) <= 0) or self.f[0] <= 0:
            raise FitError("noise.csv: frequencies must rise from above zero")
        for name in NOISE_COLUMNS[1:]:
            if np.any(columns[name] < 0):
                raise FitError(f"noise.csv: {name} has a negative density")
        self.ring_sphi = columns["ring_sphi_rad2_hz"]
        self.ib_sin = columns["ib_ring_sin_a2_hz"]
        self.cp_sin = columns["cp_sin_a2_hz"]
        self.ref_sphi = columns["ref_div_sphi_rad2_hz"]
        self.kvco, self.kib, self.f_ring, self.r, self.temp_k = _need(
            params, "noise_params.csv", NOISE_PARAMS)

    def at(self, name, f_hz):
        """A density on the log grid, log-log interpolated (linear where it has zeros)."""
        y = getattr(self, name)
        if np.all(y > 0):
            return np.exp(np.interp(np.log(f_hz), np.log(self.f), np.log(y)))
        return np.interp(np.log(f_hz), np.log(self.f), y)


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------
RING_F = re.compile(r"^f_(\d)p(\d+)_mhz$")


def read_ring(folder, partial=False):
    """The ring's bands from ring_table.csv (f_*_mhz columns, one row a code); partial takes a
    table of some codes, whose other bands then refuse every question."""
    columns = read_columns(folder, "ring_table.csv", ("code",))
    f_columns = sorted((int(m.group(1)) + float("0." + m.group(2)), name)
                       for name in columns if (m := RING_F.match(name)))
    if len(f_columns) < 3:
        raise FitError("ring_table.csv: fewer than three f_*_mhz columns")
    order = np.argsort(columns["code"])
    codes = columns["code"][order]
    if not partial and not np.array_equal(codes, np.arange(CODES)):
        raise FitError(f"ring_table.csv: codes are not 0 to {CODES - 1}, once each")
    if np.any(codes != np.round(codes)):
        raise FitError("ring_table.csv: a code is not a whole number")
    table = np.array([columns[name][order] for _, name in f_columns]).T * 1e6
    return Ring([v for v, _ in f_columns], table, codes.astype(int).tolist())


def read_corner(folder):
    return Corner(read_pairs(folder, "corner.csv"))


class Fit:
    def __init__(self, ring, pump, lpf, delays, corner=None, drift=None, noise=None, folder="",
                 start=None):
        self.ring, self.pump, self.lpf, self.delays = ring, pump, lpf, delays
        self._corner, self._drift, self._noise, self._start = corner, drift, noise, start
        self.folder = folder

    @classmethod
    def from_folder(cls, folder, partial_ring=False):
        ring = read_ring(folder, partial_ring)
        pump = Pump(read_columns(folder, "pump_table.csv", ("vctl_v", "itrim", "i_up_ua", "i_dn_ua")),
                    read_columns(folder, "pump_charge.csv",
                                 ("itrim", "vctl_v", "phase_err_ps", "charge_fc")))
        lpf_columns = read_columns(folder, "lpf.csv", ("r_ohm", "c1_f", "c2_f"))
        lpf = Filter(*(float(lpf_columns[k][0]) for k in ("r_ohm", "c1_f", "c2_f")))
        delays = Delays(read_pairs(folder, "delays.csv"))

        def optional(name, build):
            return build() if os.path.exists(os.path.join(folder, name)) else None

        corner = optional("corner.csv", lambda: read_corner(folder))
        drift = optional("ring_drift.csv", lambda: Drift(read_columns(
            folder, "ring_drift.csv", ("code", "vctl_v", "vdd_v", "temp_c", "f_mhz")), ring))
        start = optional("ring_start.csv", lambda: RingStart(read_columns(
            folder, "ring_start.csv", ("t_us", "f_ratio"))))
        noise = None
        if os.path.exists(os.path.join(folder, "noise.csv")):
            noise = Noise(read_columns(folder, "noise.csv", NOISE_COLUMNS),
                          read_pairs(folder, "noise_params.csv"))
        return cls(ring, pump, lpf, delays, corner, drift, noise, folder, start)

    def _required(self, value, name):
        if value is None:
            raise FitError(f"{name} is missing in {self.folder or 'this fit'}")
        return value

    @property
    def corner(self):
        return self._required(self._corner, "corner.csv")

    @property
    def drift(self):
        return self._required(self._drift, "ring_drift.csv")

    @property
    def noise(self):
        return self._required(self._noise, "noise.csv")

    @property
    def ring_start(self):
        return self._required(self._start, "ring_start.csv")
