# -----------------------------------------------------------------------------
# ring.py  ring bench: lq_ring on lq_bias, every code and control
# -----------------------------------------------------------------------------
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchenv  # noqa: E402

# ---- plan -------------------------------------------------------------------
VCTLS       = (0.5, 0.7, 0.9, 1.1, 1.3)
VCTL_MID    = 0.9
CODES       = tuple(range(64))
JOBS        = benchenv.processes()  # ngspice processes at once
CHUNK       = 8                # codes a table job
T_EN        = 0.5e-9           # en rises
T_FIRST     = 1.5e-9           # first code window
T_SETTLE0   = 4e-9             # starver gates settle after en
TMAX        = 14e-12           # 0.15 % slow at 1.75 GHz against a 5 ps step
N_MEAS      = 4                # least full cycles measured a code
C_LOAD      = "15f"            # lq_duty and lq_pre16 inputs at osc
DIB         = 1e-6             # ib step for (ib/f) df/dib

# The drift is measured at five codes across the bank and interpolated over the code between them.
DRIFT_CODES = (0, 10, 22, 40, 63)
DRIFT_VCTLS = (0.5, 0.9, 1.3)
DRIFT_ENDS  = ((1.71, -40.0), (1.71, 105.0), (1.89, -40.0), (1.89, 105.0))
DFDIB_CODES = (0, 32, 63)
F_RANGE     = (600.0, 1200.0)  # ring range, MHz


class MeasureError(RuntimeError):
    pass


# ---- stimulus -----------------------------------------------------------------
# Slow side of the ring's speed at each corner against the typical 0.5 V curve. A window too
# short for N_MEAS cycles fails the bench; it never shortens the measurement.
SPEED = {"tt": 0.85, "ss": 0.62, "ff": 1.0}


def period_guess(code, corner):
    """Longest expected period at a code (seconds)."""
    return 1.0 / (SPEED.get(corner, min(SPEED.values())) * 400e6 * 4.1 ** (code / 63))


def windows(codes, corner):
    """(code, start, measure from, end) for each code stepped in one transient."""
    out = []
    t = T_FIRST
    for k, c in enumerate(codes):
        tp = period_guess(c, corner)
        t_meas = t + 0.6e-9 + tp + (T_SETTLE0 if k == 0 else 0.0)
        t_end = t_meas + (N_MEAS + 1.5) * tp
        out.append((c, t, t_meas, t_end))
        t = t_end
    return out


def pwl_bit(win, bit, vdd, edge=20e-12):
    pts = ["0", "0"]
    level = 0.0
    for (c, t0, _, _) in win:
        v = vdd if (c >> bit) & 1 else 0.0
        if v != level:
            pts += [f"{t0:.6e}", f"{level:g}", f"{t0 + edge:.6e}", f"{v:g}"]
            level = v
    return "PWL(" + " ".join(pts) + ")"


def corner_header(header, vdd, temp):
    """The corner's header at another supply and temperature; process and R/C corner stay."""
    with open(header) as fh:
        text = fh.read()
    if len(re.findall(r"^\.temp\s", text, flags=re.M)) != 1:
        raise MeasureError(f"{header}: expected one .temp line")
    if len(re.findall(r"^\.param\s+vdd\s*=", text, flags=re.M)) != 1:
        raise MeasureError(f"{header}: expected one .param vdd line")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
    text = re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text, flags=re.M)
    return text


def ring_deck(includes, vdd, codes, vctls, tag, corner, dib=0.0):
    """One transient a control: lq_bias feeds the ring, the code steps a window each."""
    win = windows(codes, corner)
    lines = [f"* ring bench {tag}"]
    lines += [f".include {p}" for p in includes]
    lines += [f"Vdd  vdd  0 {vdd}",
              f"Vddr vddr 0 {vdd}",
              "xbias vdd 0 vdd ib_cp ib_b ib_duty vpark 0 0 lq_bias",
              "Vcp  ib_cp   0 0.7",
              "Vdu  ib_duty 0 0.7",
              "Vib  ib_b ib 0"]
    if dib:
        lines.append(f"Idib 0 ib {dib:.4e}")
    lines += [f"Ven  en   0 PWL(0 0 {T_EN:.3e} 0 {T_EN + 20e-12:.3e} {vdd})",
              f"Vctl vctl 0 {vctls[0]}"]
    for b in range(6):
        lines.append(f"Vb{b} b{b} 0 {pwl_bit(win, b, vdd)}")
    lines += ["xring vddr 0 en vctl ib b0 b1 b2 b3 b4 b5 osc lq_ring",
              f"Cload osc 0 {C_LOAD}",
              ".options method=trap",
              ".control",
              "op",
              "let ib_op = i(Vib)",
              "let vpark_op = v(vpark)",
              f"print ib_op vpark_op > {tag}_op.txt"]
    for k, v in enumerate(vctls):
        lines += [f"alter Vctl dc = {v}",
                  f"tran 2p {win[-1][3]:.6e} 0 {TMAX:.3e}",
                  f"wrdata {tag}_v{k}.dat v(osc) i(Vddr)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", win


def park_deck(includes, vdd, tag):
    """lq_bias at the three park levels, operating point only."""
    lines = [f"* park levels {tag}"]
    lines += [f".include {p}" for p in includes]
    lines += [f"Vdd vdd 0 {vdd}"]
    for name, lo, hi in (("m", "0", "0"), ("l", "vdd", "0"), ("h", "0", "vdd")):
        lines += [f"xb{name} vdd 0 vdd cp{name} rg{name} du{name} vp{name} {lo} {hi} lq_bias",
                  f"Vc{name} cp{name} 0 0.7", f"Vr{name} rg{name} 0 0.9", f"Vd{name} du{name} 0 0.7"]
    lines += [".control", "op",
              "let vpark = v(vpm)",
              "let vpark_lo = v(vpl)",
              "let vpark_hi = v(vph)",
              f"print vpark vpark_lo vpark_hi > {tag}_op.txt",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- measurement ------------------------------------------------------------
def read_wave(path):
    """time, osc and ring supply current from wrdata; anything unreadable fails."""
    if not os.path.exists(path):
        raise MeasureError(f"{os.path.basename(path)} is missing")
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 4:
                raise MeasureError(f"{os.path.basename(path)}:{n}: {len(parts)} columns, not 4")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise MeasureError(f"{os.path.basename(path)}:{n}: not a number")
    if len(rows) < 2:
        raise MeasureError(f"{os.path.basename(path)} holds no waveform")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise MeasureError(f"{os.path.basename(path)}: time does not rise")
    return a[:, 0], a[:, 1], a[:, 3]


def read_values(path):
    """name = number lines; anything else fails."""
    if not os.path.exists(path):
        raise MeasureError(f"{os.path.basename(path)} is missing")
    out = {}
    with open(path) as fh:
        lines = fh.readlines()
    for line in lines:
        if not line.strip():
            continue
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not m:
            raise MeasureError(f"{os.path.basename(path)}: unreadable line '{line.strip()}'")
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise MeasureError(f"{os.path.basename(path)}: {m.group(1)} is not a number")
    return out


def crossings(t, v, th, lo, hi):
    """Rising and falling crossings of th within [lo, hi], linearly interpolated."""
    m = (t >= lo) & (t <= hi)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return np.array([]), np.array([])
    k0, k1 = max(idx[0] - 1, 0), idx[-1]
    tt, vv = t[k0:k1 + 1], v[k0:k1 + 1] - th
    a, b = vv[:-1], vv[1:]
    up = np.nonzero((a < 0) & (b >= 0))[0]
    dn = np.nonzero((a >= 0) & (b < 0))[0]
    tu = tt[up] + (tt[up + 1] - tt[up]) * (-a[up]) / (b[up] - a[up])
    td = tt[dn] + (tt[dn + 1] - tt[dn]) * (-a[dn]) / (b[dn] - a[dn])
    return tu[(tu >= lo) & (tu <= hi)], td[(td >= lo) & (td <= hi)]


def frequency_duty(t, v, th, lo, hi, n_min=N_MEAS):
    """Frequency over whole cycles between the first and last rising crossing, and duty."""
    rise, fall = crossings(t, v, th, lo, hi)
    if len(rise) < n_min + 1:
        raise MeasureError(f"{len(rise)} rising edges, {n_min + 1} needed")
    per = (rise[-1] - rise[0]) / (len(rise) - 1)
    highs = []
    for r in rise[:-1]:
        nxt = fall[fall > r]
        if len(nxt):
            highs.append(nxt[0] - r)
    if len(highs) < n_min:
        raise MeasureError("falling edges missing")
    return 1.0 / per, 100.0 * np.mean(highs) / per, rise[0], rise[-1]


def mean_current(t, i, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError("no samples for the supply current")
    return -np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])


def measure_windows(t, v, i, win, vdd):
    """f (Hz), duty (%) and ring supply current (A) for every code window."""
    out = {}
    for (c, _, t_meas, t_end) in win:
        try:
            f, duty, r0, r1 = frequency_duty(t, v, vdd / 2, t_meas, t_end)
        except MeasureError as err:
            raise MeasureError(f"code {c}: {err}")
        out[c] = (f, duty, mean_current(t, i, r0, r1))
    return out


# ---- figures ------------------------------------------------------------------
def steps_at(f_mid, codes):
    """Step f(c+1) - f(c) at the middle control for each adjacent pair present."""
    return {c: f_mid[c + 1] - f_mid[c] for c in codes if c + 1 in f_mid}


def overlap_steps(f, codes):
    lo, mid, hi = f[VCTLS[0]], f[VCTL_MID], f[VCTLS[-1]]
    vals = []
    for c, s in steps_at(mid, codes).items():
        if s <= 0:
            return -99.0
        vals.append((hi[c] - lo[c + 1]) / s)
    return min(vals)


def kappa(f, codes):
    """Chord and local slopes, %/V of f at the middle control."""
    chord, local = {}, {}
    for c in codes:
        mid = f[VCTL_MID][c]
        chord[c] = 100.0 * (f[VCTLS[-1]][c] - f[VCTLS[0]][c]) / (VCTLS[-1] - VCTLS[0]) / mid
        local[c] = [100.0 * (f[b][c] - f[a][c]) / (b - a) / mid for a, b in zip(VCTLS[:-1], VCTLS[1:])]
    return chord, local


def spread(values):
    """Largest slow-down (fmax - fmin)/fmax and speed-up (fmax - fmin)/fmin."""
    hi, lo = max(values), min(values)
    if lo <= 0:
        raise MeasureError("a drift frequency is not positive")
    return (hi - lo) / hi, (hi - lo) / lo


def interpolate_codes(known, codes):
    """Linear interpolation over the code of values measured at a few codes."""
    ks = sorted(known)
    return {c: float(np.interp(c, ks, [known[k] for k in ks])) for c in codes}


def hold_margin(f, codes, vpark, slow, fast):
    """Least reach from the park level less drift and half the code's step, in %."""
    mid = f[VCTL_MID]
    worst = None
    for c in codes:
        nb = [abs(mid[c + 1] - mid[c])] if c + 1 in mid else []
        nb += [abs(mid[c] - mid[c - 1])] if c - 1 in mid else []
        if not nb:
            continue
        curve = PchipInterpolator(VCTLS, [f[v][c] for v in VCTLS])
        fp = float(curve(vpark))
        half = max(nb) / 2 / fp
        up = (f[VCTLS[-1]][c] - fp) / fp - slow[c] - half
        down = (fp - f[VCTLS[0]][c]) / fp - fast[c] - half
        m = 100.0 * min(up, down)
        worst = m if worst is None else min(worst, m)
    if worst is None:
        raise MeasureError("hold margin needs adjacent codes")
    return worst


# ---- runs -----------------------------------------------------------------------
def run_ngspice(folder, tag, deck, outputs):
    """One deck in folder; raises on a failed run or a missing output."""
    with open(os.path.join(folder, f"{tag}.sp"), "w") as fh:
        fh.write(deck)
    rc = benchenv.ngspice(folder, f"{tag}.sp", os.path.join(folder, f"{tag}.log"))
    with open(os.path.join(folder, f"{tag}.log")) as fh:
        text = fh.read()
    if rc != 0:
        raise MeasureError(f"ngspice failed on {tag}.sp (exit {rc}); see {tag}.log")
    bad = benchenv.log_faults(text)
    if bad:
        raise MeasureError(f"ngspice failed on {tag}.sp: {' | '.join(bad[:3])}")
    missing = [name for name in outputs if not os.path.exists(os.path.join(folder, name))]
    if missing:
        raise MeasureError(f"{tag}.sp wrote no {', '.join(missing)}")


def table_job(folder, includes, vdd, codes, vctls, tag, corner, dib=0.0):
    for name in os.listdir(folder):
        if name.startswith(tag + "_"):
            os.remove(os.path.join(folder, name))
    deck, win = ring_deck(includes, vdd, codes, vctls, tag, corner, dib)
    run_ngspice(folder, tag, deck,
                [f"{tag}_op.txt"] + [f"{tag}_v{k}.dat" for k in range(len(vctls))])
    op = read_values(os.path.join(folder, f"{tag}_op.txt"))
    res = {}
    for k, v in enumerate(vctls):
        t, vo, io = read_wave(os.path.join(folder, f"{tag}_v{k}.dat"))
        if t[-1] < 0.999 * win[-1][3]:
            raise MeasureError(f"{tag}: transient at vctl {v} V stopped early")
        try:
            res[v] = measure_windows(t, vo, io, win, vdd)
        except MeasureError as err:
            raise MeasureError(f"{tag} vctl {v} V: {err}")
    return res, op


def measure(env, folder, codes=CODES, drift=True, jobs=JOBS, dfdib=True):
    """Ring table, drift and figures at env's corner; CSVs into folder; raises on any failure.
    Without dfdib, the ib step run and its figure are left out."""
    t_start = time.time()
    codes = sorted(set(codes))
    if not codes or codes[0] < 0 or codes[-1] > 63:
        raise MeasureError("codes must lie in 0..63")
    benchenv.spiceinit(folder)
    with open(env.netlist) as fh:
        net = fh.read().lower()
    for cell in ("lq_ring", "lq_bias"):
        if f".subckt {cell}" not in net:
            raise MeasureError(f"the netlist holds no {cell}")
    includes = env.includes()

    todo = []
    for k in range(0, len(codes), CHUNK):
        todo.append(("table", f"t{k // CHUNK}", includes, codes[k:k + CHUNK], VCTLS, env.vdd, 0.0))
    dcodes = [c for c in DRIFT_CODES if codes[0] <= c <= codes[-1]] if drift else []
    if drift:
        dcodes = sorted(set(dcodes) | {codes[0], codes[-1]})
        for n, (vd, tc) in enumerate(DRIFT_ENDS):
            hp = os.path.join(folder, f"header_d{n}.spice")
            with open(hp, "w") as fh:
                fh.write(corner_header(env.header, vd, tc))
            todo.append(("drift", f"d{n}", [hp, env.netlist], dcodes, DRIFT_VCTLS, vd, 0.0))
    if dfdib:
        fcodes = [c for c in DFDIB_CODES if c in codes] or [codes[len(codes) // 2]]
        todo.append(("dfdib", "ib", includes, fcodes, (VCTL_MID,), env.vdd, DIB))
    todo.append(("park", "pk", includes, None, None, env.vdd, 0.0))

    def work(job):
        kind, tag, inc, cs, vs, vd, dib = job
        if kind == "park":
            run_ngspice(folder, tag, park_deck(inc, vd, tag), [f"{tag}_op.txt"])
            return job, read_values(os.path.join(folder, f"{tag}_op.txt")), None
        res, op = table_job(folder, inc, vd, cs, vs, tag, env.corner, dib)
        return job, res, op

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        done = list(pool.map(work, todo))

    f = {v: {} for v in VCTLS}
    duty = {v: {} for v in VCTLS}
    iring = {}
    ib_op = []
    drift_rows = []
    f_dib = {}
    for (kind, tag, inc, cs, vs, vd, dib), res, op in done:
        if kind == "table":
            ib_op.append(abs(op["ib_op"]))
            for v in VCTLS:
                for c, (fc, dc, ic) in res[v].items():
                    f[v][c], duty[v][c] = fc / 1e6, dc
                    if v == VCTL_MID:
                        iring[c] = ic
        elif kind == "drift":
            tc = DRIFT_ENDS[int(tag[1:])][1]
            for v in vs:
                for c, (fc, _, _) in res[v].items():
                    drift_rows.append((c, v, vd, tc, fc / 1e6))
        elif kind == "dfdib":
            ib_dib = abs(op["ib_op"])
            for c, (fc, _, _) in res[VCTL_MID].items():
                f_dib[c] = fc / 1e6
        else:
            park = res
    for v in VCTLS:
        if sorted(f[v]) != codes:
            raise MeasureError(f"codes missing at vctl {v} V")
    ib = float(np.mean(ib_op))

    with open(os.path.join(folder, "ring_table.csv"), "w") as fh:
        fh.write("code," + ",".join(f"f_{str(v).replace('.', 'p')}_mhz" for v in VCTLS) + ","
                 + ",".join(f"duty_{str(v).replace('.', 'p')}_pct" for v in VCTLS) + ",iring_0p9_ua\n")
        for c in codes:
            fh.write(f"{c}," + ",".join(f"{f[v][c]:.3f}" for v in VCTLS) + ","
                     + ",".join(f"{duty[v][c]:.3f}" for v in VCTLS) + f",{iring[c] * 1e6:.2f}\n")
    with open(os.path.join(folder, "ring_drift.csv"), "w") as fh:
        fh.write("code,vctl_v,vdd_v,temp_c,f_mhz\n")
        for row in sorted(drift_rows):
            fh.write("%d,%g,%g,%g,%.3f\n" % row)

    figs = {}
    mid = f[VCTL_MID]
    st = steps_at(mid, codes)
    if st:
        figs["overlap_steps"] = overlap_steps(f, codes)
        figs["step_ratio"] = (max(st.values()) / min(st.values())) if min(st.values()) > 0 else 99.0
        figs["step_min_mhz"] = min(st.values())
        figs["step_max_mhz"] = max(st.values())
    figs["f_low_mhz"] = min(f[VCTLS[0]].values())
    figs["f_high_mhz"] = max(f[VCTLS[-1]].values())
    figs["duty_err_pct"] = max(abs(duty[v][c] - 50.0) for v in VCTLS for c in codes)
    chord, local = kappa(f, codes)
    figs["kappa_min_pct_v"] = min(chord.values())
    figs["kappa_max_pct_v"] = max(chord.values())
    figs["kappa_local_min_pct_v"] = min(min(x) for x in local.values())
    figs["kappa_local_max_pct_v"] = max(max(x) for x in local.values())
    figs["kappa_local_ratio_min"] = min(min(x) / chord[c] for c, x in local.items())
    figs["kappa_local_ratio_max"] = max(max(x) / chord[c] for c, x in local.items())
    vpark = park["vpark"]
    figs["vpark_v"] = vpark
    figs["vpark_lo_v"] = park["vpark_lo"]
    figs["vpark_hi_v"] = park["vpark_hi"]
    def at_park(c):
        return float(PchipInterpolator(VCTLS, [f[v][c] for v in VCTLS])(vpark))

    figs["f0_park_mhz"] = at_park(codes[0])
    figs["f63_park_mhz"] = at_park(codes[-1])

    # End bands at the park level, in steps beyond the range's ends
    if codes[0] == 0 and 1 in codes:
        figs["park_low_steps"] = (F_RANGE[0] - at_park(0)) / (at_park(1) - at_park(0))
    if codes[-1] == 63 and 62 in codes:
        figs["park_high_steps"] = (at_park(63) - F_RANGE[1]) / (at_park(63) - at_park(62))
    if drift:
        spreads, slow_k, fast_k, gains = [], {}, {}, []
        for c in dcodes:
            for v in DRIFT_VCTLS:
                pts = [r[4] for r in drift_rows if r[0] == c and r[1] == v] + [f[v][c]]
                if len(pts) != len(DRIFT_ENDS) + 1:
                    raise MeasureError(f"drift points missing at code {c}, {v} V")
                s, q = spread(pts)
                spreads.append(100.0 * q)
                if v == VCTL_MID:
                    slow_k[c], fast_k[c] = s, q
            by = {(r[2], r[3]): r[4] for r in drift_rows if r[0] == c and r[1] == VCTL_MID}
            g = [(by[(1.89, tc)] - by[(1.71, tc)]) / 0.18 / mid[c] for tc in (-40.0, 105.0)]
            gains.append(100.0 * float(np.mean(g)))
        figs["drift_pct"] = max(spreads)
        figs["supply_gain_pct_v"] = max(gains, key=abs)
        if st:
            figs["hold_margin_pct"] = hold_margin(f, codes, vpark, interpolate_codes(slow_k, codes),
                                                  interpolate_codes(fast_k, codes))
    if dfdib:
        figs["dfdib_pct_pct"] = max(ib / DIB * (f_dib[c] - mid[c]) / mid[c] for c in f_dib)
    pc = min(codes, key=lambda c: abs(mid[c] - 1200.0))
    figs["power_mw"] = (iring[pc] + ib) * env.vdd * 1e3
    figs["power_code"] = pc
    figs["ib_ring_ua"] = ib * 1e6
    figs["sim_min"] = (time.time() - t_start) / 60.0
    return figs


def main():
    env = benchenv.read("ring")
    try:
        figs = measure(env, env.folder, jobs=JOBS)
    except (MeasureError, OSError) as err:
        benchenv.fail("ring", str(err))
    for name, val in figs.items():
        print(f"{name} = {val:.4g}")


if __name__ == "__main__":
    main()
