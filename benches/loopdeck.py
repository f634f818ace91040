# -----------------------------------------------------------------------------
# loopdeck.py  closed-loop decks, runs and edge measures
# -----------------------------------------------------------------------------
import os
import re
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import numpy as np

import benchenv

FREF     = 50e6
TREF     = 1.0 / FREF
TMAX     = 16e-12      # one maximum step for the preset search and every loop run (50 a 1.2 GHz cycle)
T_RING   = 20e-9       # the ring runs up to 1 % fast for about 13 ns after ring_en (ss)
T_REL    = 10e-9       # PFD, div2 and NDIV released
ITRIM    = 8           # nominal pump current, 100 uA
TRIM     = 32          # duty trim at mid-scale
LOCK_PS  = 50.0
N_LAST   = 20
C_OUT    = "250f"

TOP_PINS = ("vdd 0 ref i ib q qb en ring_en park rstb b0 b1 b2 b3 b4 b5 n0 n1 n2 n3 "
            "t0 t1 t2 t3 t4 t5 t6 itrim0 itrim1 itrim2 itrim3 pk_lo pk_hi pre_en cmp_clk wide "
            "p0 p1 p2 p3 dec")

_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
def run_ngspice(folder, deck_name, text):
    """Write the deck and run ngspice -b beside it; the log text, or BenchError with the cause."""
    benchenv.spiceinit(folder)
    with open(os.path.join(folder, deck_name), "w") as fh:
        fh.write(text)
    log = os.path.join(folder, deck_name.rsplit(".", 1)[0] + ".log")
    try:
        rc = benchenv.ngspice(folder, deck_name, log)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    with open(log) as fh:
        text = fh.read()
    bad = benchenv.log_faults(text)
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {folder}/{deck_name} (exit {rc}): {' | '.join(bad[:3])}")
    return text


def run_parallel(jobs, tasks):
    """Run (function, args) tasks with at most `jobs` at once; results in order, first error raised."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(fn, *args) for fn, args in tasks]
        return [fu.result() for fu in futures]


def run_graph(jobs, tasks):
    """Run {name: (function, needs, processes)} with at most `jobs` processes at once, each task
    as soon as the tasks it needs have ended and its processes are free, the earlier-listed
    first; a function gets the results so far by name. Returns every result by name; the first
    error is raised."""
    results, running, waiting = {}, {}, dict(tasks)
    unknown = {n for _, needs, _ in tasks.values() for n in needs} - set(tasks)
    if unknown:
        raise BenchError(f"tasks need {sorted(unknown)}, which are not tasks")
    if any(not 1 <= procs <= jobs for _, _, procs in tasks.values()):
        raise BenchError(f"a task asks for more than {jobs} processes or for none")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while waiting or running:
            for name in [n for n, (_, needs, _) in waiting.items() if set(needs) <= set(results)]:
                busy = sum(tasks[n][2] for n in running.values())
                if busy + tasks[name][2] <= jobs:
                    running[pool.submit(waiting.pop(name)[0], results)] = name
            if not running:
                raise BenchError(f"tasks {sorted(waiting)} wait on each other")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                results[running.pop(future)] = future.result()
    return results


def read_vectors(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then the
    vectors as the deck named them."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    with open(path) as fh:
        head = fh.readline().split()
    want = ["time"] + list(names)
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise BenchError(f"{path}: columns {head}, expected {want}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise BenchError(f"{path}: unreadable ({err})")
    if data.shape[1] != len(want) or data.shape[0] < 10:
        raise BenchError(f"{path} has the wrong shape {data.shape}")
    return data[:, 0], [data[:, k + 1] for k in range(len(names))]


# -----------------------------------------------------------------------------
# Edge measures
# -----------------------------------------------------------------------------
def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_stop(t_last, t_stop):
    if not t_last >= t_stop * (1 - 1e-6):
        raise BenchError(f"the run stopped at {t_last * 1e9:.3f} ns, before its stop time "
                         f"{t_stop * 1e9:.3f} ns")


def pair_edges(ref, fb, t_from, t_stop, t_last):
    """fb - ref for each reference period after t_from: a period is ref +- TREF/2 and must hold
    exactly one feedback edge, every feedback edge must lie in a period, the reference edges
    must come once a period, and the run must have reached t_stop. Rows: (ref time, fb - ref)."""
    check_stop(t_last, t_stop)
    ref = np.asarray(ref, float)
    fb = np.asarray(fb, float)
    ref = ref[ref > t_from]
    fb = fb[fb > t_from]
    ref = ref[ref + TREF / 2 <= t_stop]
    if len(ref) < 2:
        raise BenchError(f"only {len(ref)} whole reference periods after {t_from * 1e9:.1f} ns")
    gaps = np.diff(ref)
    if np.any(np.abs(gaps - TREF) > TREF / 4):
        k = int(np.argmax(np.abs(gaps - TREF)))
        raise BenchError(f"reference edges {gaps[k] * 1e9:.3f} ns apart at {ref[k] * 1e6:.4f} us")
    lo, hi = ref - TREF / 2, ref + TREF / 2
    stray = fb[(fb < lo[0]) | (fb >= hi[-1])]
    stray = stray[stray < hi[-1]]
    if len(stray):
        raise BenchError(f"a feedback edge at {stray[0] * 1e6:.4f} us comes before the first "
                         "reference period")
    rows = []
    for r, a, b in zip(ref, lo, hi):
        inside = fb[(fb >= a) & (fb < b)]
        if len(inside) != 1:
            raise BenchError(f"the reference period at {r * 1e6:.4f} us holds {len(inside)} "
                             "feedback edges, not one")
        rows.append((r, inside[0] - r))
    return np.array(rows)


def settle_time(pairs, limit_s=LOCK_PS * 1e-12):
    """Reference time after which every offset stays within the limit; nan if none."""
    big = np.nonzero(np.abs(pairs[:, 1]) > limit_s)[0]
    if not len(big):
        return pairs[0, 0]
    if big[-1] + 1 >= len(pairs):
        return float("nan")
    return pairs[big[-1] + 1, 0]


def supply_power(t, idd, vdd, t0, t1):
    """Mean power drawn from the vdd source (ngspice's current flows into its + node)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 3:
        raise BenchError(f"no supply samples from {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns")
    return float(-_trapz(idd[m], t[m]) / (t[m][-1] - t[m][0]) * vdd)


def lock_figures(pairs, t, idd, vctl, vdd, t_rel, n_last=N_LAST):
    """phase_err_ps over the last n_last periods, settle_us, step_ps, power_mw, vctl_end_v."""
    if len(pairs) < n_last + 1:
        raise BenchError(f"only {len(pairs)} reference periods, fewer than {n_last + 1}")
    last = pairs[-n_last:]
    t0, t1 = last[0, 0] - TREF, last[-1, 0]
    settle = settle_time(pairs)
    m = (t >= t0) & (t <= t1)
    return {
        "phase_err_ps": float(np.max(np.abs(last[:, 1])) * 1e12),
        "step_ps":      float(pairs[0, 1] * 1e12),
        "settle_us":    float((settle - t_rel) * 1e6),
        "power_mw":     supply_power(t, idd, vdd, t0, t1) * 1e3,
        "vctl_end_v":   float(np.mean(vctl[m])),
    }


def write_pairs(path, pairs):
    with open(path, "w") as fh:
        fh.write("t_ref_s,fb_minus_ref_s\n")
        for r, e in pairs:
            fh.write(f"{r:.9e},{e:.6e}\n")


# -----------------------------------------------------------------------------
# Pin sources
# -----------------------------------------------------------------------------
def bits(prefix, value, count):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(count)}


def static_pins(vdd, levels):
    return [f"V{name} {name} 0 {vdd * level:g}" for name, level in levels.items()]


def pwl_bit(name, vdd, changes, edge=20e-12):
    """A pin that takes level (0 or 1) at each time of changes [(t, level), ...], starting low."""
    pts, level = ["0 0"], 0
    for t, new in changes:
        if new != level:
            pts.append(f"{t:.6e} {vdd * level:g} {t + edge:.6e} {vdd * new:g}")
            level = new
    return f"V{name} {name} 0 PWL({' '.join(pts)})"


def pump_lines(vdd, code, itrim, c_ring):
    """Band and itrim pins, lq_bias, PFD, pump and filter, and the ring's input capacitance on
    vctl; the deck gives ref, fb and rstb."""
    pins = {**bits("b", code, 6), **bits("itrim", itrim, 4)}
    return "\n".join(static_pins(vdd, pins) + [
        "Vpark park 0 0",
        "xbias vdd 0 vdd ib_cp ib_ring ib_duty vpark 0 0 lq_bias",
        "Vrg ib_ring 0 0.7",
        "Vdu ib_duty 0 0.7",
        "xpfd vdd 0 rstb ref fb up upb dn dnb wide lq_pfd",
        "xcp vdd 0 up upb dn dnb ib_cp itrim0 itrim1 itrim2 itrim3 park vpark vctl vc1 lq_cp",
        "xlpf vctl vc1 0 lq_lpf",
        f"Cring vctl 0 {c_ring:.4e}"])


def ref_pulse(vdd, first, tr=300e-12):
    """50 MHz from 50 ohm, 300 ps edges, rising through vdd/2 at the source at first + k TREF."""
    td = (first - tr / 2) % TREF
    return (f"Vsrc refsrc 0 PULSE(0 {vdd:g} {td:.6e} {tr:g} {tr:g} {TREF / 2 - tr:.6e} {TREF:.6e})\n"
            "Rsrc refsrc ref 50")


def ref_edges(vdd, rising, tr=300e-12):
    """The reference with rising edges through vdd/2 at the given times, falling half a period on."""
    pts = ["0 0"]
    for t in rising:
        pts.append(f"{t - tr / 2:.6e} 0 {t + tr / 2:.6e} {vdd:g}")
        pts.append(f"{t + TREF / 2 - tr / 2:.6e} {vdd:g} {t + TREF / 2 + tr / 2:.6e} 0")
    return f"Vsrc refsrc 0 PWL({' '.join(pts)})\nRsrc refsrc ref 50"


def run_pins(vdd, code, ndiv, itrim=ITRIM):
    """The logic's levels while the loop runs: band, ratio, trims, the prescaler counting."""
    levels = {**bits("b", code, 6), **bits("n", ndiv, 4), **bits("t", TRIM, 6),
              **bits("itrim", itrim, 4)}
    levels.update(t6=0, park=0, pk_lo=0, pk_hi=0, pre_en=1, cmp_clk=0, en=1)
    return levels


# -----------------------------------------------------------------------------
# The whole loop (cells/lq_top.spice)
# -----------------------------------------------------------------------------
def top_deck(includes, vdd, title, sources, t_stop, probes, ic=None, tmax=TMAX):
    """lq_top with 250 fF on each output; sources drive every control pin and the reference;
    ring_en rises at 1 ns with the bias already on from the operating point."""
    inc = "\n".join(f".include {p}" for p in includes)
    ics = " ".join(f"v({node})={value:.5f}" for node, value in (ic or {}).items())
    return f"""* {title}
{inc}
Vdd vdd 0 {vdd:g}
Vringen ring_en 0 PWL(0 0 1n 0 1.05n {vdd:g})
{chr(10).join(sources)}
Cli i 0 {C_OUT}
Clib ib 0 {C_OUT}
Clq q 0 {C_OUT}
Clqb qb 0 {C_OUT}
xtop {TOP_PINS} lq_top
{".ic " + ics if ics else ""}
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 4p {t_stop:.6e} 0 {tmax:g}
wrdata loop.dat {" ".join(probes)}
quit 0
.endc
.end
"""


LOOP_PROBES = ("v(xtop.xpfd.refs)", "v(xtop.xpfd.fbs)", "i(vdd)", "v(xtop.vctl)", "v(xtop.vc1)",
               "v(ref)")
LOOP_NAMES = ("refs", "fbs", "idd", "vctl", "vc1", "ref")


def loop_sources(vdd, code, ndiv, ref, itrim=ITRIM):
    rstb = f"Vrstb rstb 0 PWL(0 0 {T_REL:.6e} 0 {T_REL + 50e-12:.6e} {vdd:g})"
    return [ref, rstb] + static_pins(vdd, run_pins(vdd, code, ndiv, itrim))


def run_loop(folder, includes, vdd, code, ndiv, vctl0, ref, t_stop, title, itrim=ITRIM):
    """The whole loop from the preset (vctl and vc1 at vctl0); returns t and the probes by name."""
    deck = top_deck(includes, vdd, title, loop_sources(vdd, code, ndiv, ref, itrim), t_stop,
                    LOOP_PROBES, ic={"xtop.vctl": vctl0, "xtop.vc1": vctl0})
    run_ngspice(folder, "loop.sp", deck)
    t, cols = read_vectors(os.path.join(folder, "loop.dat"), LOOP_PROBES)
    check_stop(t[-1], t_stop)
    return t, dict(zip(LOOP_NAMES, cols))


def first_edges(t, w, vdd, t_rel=T_REL):
    """From a pre-run with one reference edge: the first feedback edge at fbs after release, and
    the reference's delay from its pin to refs."""
    fe = rising_edges(t, w["fbs"], vdd / 2)
    fe = fe[fe > t_rel]
    re = rising_edges(t, w["refs"], vdd / 2)
    rp = rising_edges(t, w["ref"], vdd / 2)
    re, rp = re[re > t_rel], rp[rp > t_rel]
    if not (len(fe) and len(re) and len(rp)):
        raise BenchError("the pre-run saw no feedback edge or no reference edge after release")
    return float(fe[0]), float(re[0] - rp[0])


def prerun(folder, includes, vdd, code, ndiv, vctl0, itrim=ITRIM):
    """When the first feedback edge reaches the PFD's flops. The pre-run's reference has one
    edge, 30 ns after release and after that first feedback edge, so no pump pulse moves it."""
    ref = ref_edges(vdd, [T_REL + 30e-9])
    t, w = run_loop(folder, includes, vdd, code, ndiv, vctl0, ref, T_REL + 33e-9,
                    "lepus-quad loop pre-run", itrim)
    t_fb, d_ref = first_edges(t, w, vdd)
    if t_fb - T_REL < 2e-9:
        raise BenchError(f"the first feedback edge comes {1e9 * (t_fb - T_REL):.2f} ns after "
                         "release: too soon for a reference edge 1 ns ahead of it")
    return t_fb, d_ref


# -----------------------------------------------------------------------------
# The ring's band from the ring bench
# -----------------------------------------------------------------------------
RING_F = re.compile(r"^f_(\d)p(\d+)_mhz$")


def band_points(folder, code):
    """(vctl, f in Hz) of one band from the ring bench's ring_table.csv."""
    path = os.path.join(folder, "ring_table.csv")
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    with open(path) as fh:
        head = [h.strip() for h in fh.readline().split(",")]
        rows = [[c.strip() for c in line.split(",")] for line in fh if line.strip()]
    cols = [(int(m.group(1)) + float("0." + m.group(2)), k) for k, h in enumerate(head)
            if (m := RING_F.match(h))]
    if "code" not in head or len(cols) < 4:
        raise BenchError(f"{path}: no code column or fewer than four f_*_mhz columns")
    key = head.index("code")
    row = [r for r in rows if len(r) == len(head) and r[key] == str(code)]
    if len(row) != 1:
        raise BenchError(f"{path}: {len(row)} rows for code {code}")
    try:
        f = np.array([float(row[0][k]) for _, k in cols]) * 1e6
    except ValueError as err:
        raise BenchError(f"{path}: unreadable value ({err})")
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise BenchError(f"{path}: code {code} has a frequency that is not positive")
    return np.array([v for v, _ in cols]), f


def horner(coef, x):
    """A polynomial (highest power first) in x as an ngspice expression."""
    expr = f"{coef[0]:.9e}"
    for c in coef[1:]:
        expr = f"({expr})*({x})+{c:.9e}"
    return expr


def band_curve(folder, code):
    """The band's f(vctl) as a cubic in (vctl - 0.9 V), Hz, within 1 % of every point."""
    v, f = band_points(folder, code)
    coef = np.polyfit(v - 0.9, f, 3)
    if np.max(np.abs(np.polyval(coef, v - 0.9) - f)) > 0.01 * f.mean():
        raise BenchError(f"code {code}: no cubic within 1 % of f = {np.round(f / 1e6, 1)} MHz")
    if np.any(np.polyval(np.polyder(coef), np.linspace(v[0], v[-1], 41) - 0.9) <= 0):
        raise BenchError(f"code {code}: the fitted f(vctl) does not rise over the controls")
    return coef


def ring_input_deck(includes, vdd, code, vctls):
    inc = "\n".join(f".include {p}" for p in includes)
    bits_ = "\n".join(static_pins(vdd, bits("b", code, 6)))
    sweep = " ".join(f"{v:g}" for v in vctls)
    return f"""* lepus-quad ring control input, stopped
{inc}
Vdd vdd 0 {vdd:g}
Vctl vctl 0 dc {vctls[0]:g} ac 1
{bits_}
xbias vdd 0 vdd ib_cp ib_ring ib_duty vpark 0 0 lq_bias
Vcp ib_cp 0 0.7
Vdu ib_duty 0 0.7
xring vdd 0 0 vctl ib_ring b0 b1 b2 b3 b4 b5 osc lq_ring
.control
foreach v {sweep}
  alter vctl dc = $v
  ac lin 1 1meg 1meg
  let cin = -imag(i(vctl))/(2*pi*1e6)
  echo "cin $v $&cin"
end
quit 0
.endc
.end
"""


def ring_input_cap(folder, includes, vdd, code, vctls):
    """The stopped ring's capacitance at vctl, F, at each control: the load it puts on the
    filter where a behavioural oscillator stands in for it."""
    text = run_ngspice(folder, "ring_cin.sp", ring_input_deck(includes, vdd, code, list(vctls)))
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "cin":
            found[round(float(parts[1]), 4)] = float(parts[2])
    out = {}
    for v in vctls:
        c = found.get(round(v, 4))
        if c is None or not 0 < c < 1e-12:
            raise BenchError(f"the ring's input capacitance at {v} V reads {c}")
        out[v] = c
    return out


def model_part(name):
    """A module of the model package at the repository's root. The root goes first on the path
    each time: the benches put their own folder first, where model.py would hide the package."""
    import importlib
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if sys.path[0] != root:
        sys.path.insert(0, root)
    try:
        return importlib.import_module(f"model.{name}")
    except ImportError as err:
        raise BenchError(f"model.{name} is missing: {err}")


def search_itrim(f_target, f_lo, f_hi):
    """The itrim that the band search's kappa count sets from the band's frequencies at pk_lo and
    pk_hi, normalised by the target's count (the logic's rule, model.search)."""
    search = model_part("search")
    itrim = search.itrim_from_counts(search.count(f_target), search.count(f_lo), search.count(f_hi))
    if itrim is None:
        raise BenchError("the band shows no gain between the park levels")
    return int(itrim)


# -----------------------------------------------------------------------------
# Preset: what band search and park would leave
# -----------------------------------------------------------------------------
def code_windows(codes, t_first, settle=2e-9, length=12e-9):
    """(code, t_start, t_measure, t_end) a window each: the code changes at t_start, the ring
    settles for `settle`, then every whole cycle within `length` is measured."""
    out, t = [], t_first
    for c in codes:
        out.append((c, t, t + settle, t + settle + length))
        t += settle + length
    return out


def window_frequencies(t, osc, vctl, vdd, windows, least=4):
    """Frequency over the whole cycles of osc in each window (at least `least` of them), and
    the mean vctl over those cycles."""
    edges = rising_edges(t, osc, vdd / 2)
    out = {}
    for c, _, t_meas, t_end in windows:
        e = edges[(edges >= t_meas) & (edges <= t_end)]
        if len(e) < least + 1:
            raise BenchError(f"code {c}: {len(e)} rising edges of osc in its window, "
                             f"fewer than {least + 1}")
        f = (len(e) - 1) / (e[-1] - e[0])
        m = (t >= e[0]) & (t <= e[-1])
        out[c] = (float(f), float(np.mean(vctl[m])))
    return out


def ring_alone_deck(includes, vdd, title, vctl, pins, t_stop, probes):
    """lq_ring with its real bias and 15 fF at osc, en rising at 1 ns as ring_en does in the loop
    decks; pins set the code."""
    inc = "\n".join(f".include {p}" for p in includes)
    return f"""* lepus-quad {title}
{inc}
Vdd vdd 0 {vdd:g}
Ven en 0 PWL(0 0 1n 0 1.05n {vdd:g})
Vctl vctl 0 {vctl:.5f}
{pins}
xbias vdd 0 vdd ib_cp ib_ring ib_duty vpark 0 0 lq_bias
Vcp ib_cp 0 0.7
Vdu ib_duty 0 0.7
xring vdd 0 en vctl ib_ring b0 b1 b2 b3 b4 b5 osc lq_ring
Cosc osc 0 15f
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 4p {t_stop:.6e} 0 {TMAX:g}
wrdata ring.dat {probes}
quit 0
.endc
.end
"""


def coarse_code(folder, includes, vdd, f_target):
    """The ring alone at vdd/2 over every eighth code: the code whose frequency is nearest the
    target on a log-linear interpolation, a first guess for the search in the loop's context."""
    codes = list(range(0, 64, 8)) + [63]
    win = code_windows(codes, T_RING, length=24e-9)
    pins = "\n".join(pwl_bit(f"b{k}", vdd, [(w[1], (w[0] >> k) & 1) for w in win])
                     for k in range(6))
    run_ngspice(folder, "ring.sp", ring_alone_deck(includes, vdd, "preset search, ring alone",
                                                   vdd / 2, pins, win[-1][3], "v(osc) v(vctl)"))
    t, (osc, vctl) = read_vectors(os.path.join(folder, "ring.dat"), ("v(osc)", "v(vctl)"))
    check_stop(t[-1], win[-1][3])
    f = window_frequencies(t, osc, vctl, vdd, win)
    logf = np.log([f[c][0] for c in codes])
    if np.any(np.diff(logf) <= 0):
        raise BenchError("the ring alone does not speed up with the code at vdd/2")
    return int(round(float(np.interp(np.log(f_target), logf, codes))))


def period_frequencies(t, osc, vdd, t_from, count):
    """Mean frequency of osc over each of `count` reference periods from t_from, its rising
    edges counted with their fractions at the period bounds."""
    edges = rising_edges(t, osc, vdd / 2)
    bounds = t_from + TREF * np.arange(count + 1)
    if len(edges) < 2 or edges[0] > bounds[0] or edges[-1] < bounds[-1]:
        raise BenchError(f"osc has no edges over all of {bounds[0] * 1e9:.1f} to "
                         f"{bounds[-1] * 1e9:.1f} ns")
    return np.diff(np.interp(bounds, edges, np.arange(len(edges)))) / TREF


def ring_creep(folder, includes, vdd, code, vctl, t_from, count):
    """The ring alone's frequency over `count` reference periods from t_from, started as in the
    loop decks, at a fixed code and control."""
    t_stop = t_from + count * TREF + 2e-9
    pins = "\n".join(static_pins(vdd, bits("b", code, 6)))
    run_ngspice(folder, "creep.sp", ring_alone_deck(includes, vdd, "ring creep from its start",
                                                    vctl, pins, t_stop, "v(osc)"))
    t, (osc,) = read_vectors(os.path.join(folder, "ring.dat"), ("v(osc)",))
    check_stop(t[-1], t_stop)
    return period_frequencies(t, osc, vdd, t_from, count)


def park_deck(includes, vdd, codes, level, t_stop, windows):
    """The whole loop parked: PFD, div2 and NDIV in reset, park = 1 (the pump's buffer holds vctl
    and vc1 at vpark, or at the pk_lo / pk_hi level), the code stepped a window each."""
    levels = run_pins(vdd, 0, 12)
    for k in range(6):
        levels.pop(f"b{k}")
    levels.update(park=1, pk_lo=int(level == "lo"), pk_hi=int(level == "hi"))
    sources = [ref_pulse(vdd, T_REL), "Vrstb rstb 0 0"] + static_pins(vdd, levels)
    sources += [pwl_bit(f"b{k}", vdd, [(w[1], (w[0] >> k) & 1) for w in windows]) for k in range(6)]
    return top_deck(includes, vdd, f"lepus-quad preset search, parked {level}", sources, t_stop,
                    ("v(xtop.osc)", "v(xtop.vctl)"))


def park_run(folder, includes, vdd, codes, level):
    win = code_windows(codes, T_RING)
    run_ngspice(folder, "loop.sp", park_deck(includes, vdd, codes, level, win[-1][3], win))
    t, (osc, vctl) = read_vectors(os.path.join(folder, "loop.dat"), ("v(xtop.osc)", "v(xtop.vctl)"))
    check_stop(t[-1], win[-1][3])
    return window_frequencies(t, osc, vctl, vdd, win)


def control_for(points, f_target):
    """vctl for f_target from a parabola through three (vctl, f) points."""
    v, f = zip(*sorted(points))
    p = np.polyfit(v, f, 2)
    roots = [r.real for r in np.roots([p[0], p[1], p[2] - f_target])
             if abs(r.imag) < 1e-9 and v[0] - 0.3 <= r.real <= v[-1] + 0.3]
    if not roots:
        raise BenchError(f"no control voltage gives {f_target / 1e6:.1f} MHz between "
                         f"{v[0]:.3f} and {v[-1]:.3f} V")
    return min(roots, key=lambda r: abs(r - v[1]))


PARK_LEVELS = ("mid", "lo", "hi")


def park_codes(guess):
    return [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= 63]


def park_round(folder, includes, vdd, codes, attempt, jobs):
    """The loop parked at vpark, pk_lo and pk_hi over codes, three runs side by side:
    {(code, level): (f_hz, vctl_v)}."""
    found = run_parallel(jobs, [(park_run, (os.path.join(folder, f"r{attempt}_{level}"), includes,
                                            vdd, codes, level)) for level in PARK_LEVELS])
    return {(c, level): fv for level, res in zip(PARK_LEVELS, found) for c, fv in res.items()}


def next_guess(table, codes, f_target):
    """None when the codes bracket the target at vpark, else the next round's middle code."""
    if table[(codes[0], "mid")][0] > f_target and codes[0] > 0:
        return codes[0] - 1
    if table[(codes[-1], "mid")][0] < f_target and codes[-1] < 63:
        return codes[-1] + 1
    return None


def settle_preset(folder, includes, vdd, f_target, table, codes, jobs=1, rounds=3):
    """From the park rounds so far (table, last codes): further rounds until the codes bracket
    the target at vpark, then the code nearest it there and the control for the target from
    that code's three parked points. Returns code, vctl and the table."""
    for attempt in range(1, rounds + 1):
        guess = next_guess(table, codes, f_target)
        if guess is None:
            code = min(codes, key=lambda c: abs(table[(c, "mid")][0] - f_target))
            points = [(table[(code, level)][1], table[(code, level)][0]) for level in PARK_LEVELS]
            return code, control_for(points, f_target), table
        if attempt == rounds:
            break
        codes = park_codes(guess)
        table.update(park_round(folder, includes, vdd, codes, attempt, jobs))
    raise BenchError(f"no code brackets {f_target / 1e6:.1f} MHz at vpark after {rounds} rounds")


def find_preset(folder, includes, vdd, f_target, jobs=3, rounds=3):
    """Code and control that band search and park would leave, from the ring in the loop's
    context: codes c-1, c, c+1 around the ring alone's guess, parked at vpark, pk_lo and pk_hi.
    Returns code, vctl, and {(code, level): (f_hz, vctl_v)}."""
    codes = park_codes(coarse_code(os.path.join(folder, "coarse"), includes, vdd, f_target))
    table = park_round(folder, includes, vdd, codes, 0, jobs)
    return settle_preset(folder, includes, vdd, f_target, table, codes, jobs, rounds)
