"""Deck writing, running and edge analysis for the closed-loop benches of lepus-quad.

Used by benches/loop.py (the signoff `loop` bench) and tests/loop_swap.py (behavioural blocks swapped
one at a time for transistors). Every run gets its own folder with a `.spiceinit` that sets one
thread; a run that fails, or a measure that is missing, raises BenchError and no figure is printed.
"""
import os
import subprocess
import time

import numpy as np

FREF = 50e6          # reference, Hz
T_SETTLE = 30e-9     # the ring's first cycles after ring_en run up to 1 % fast: measure after this
TREF = 1.0 / FREF
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class BenchError(RuntimeError):
    pass


def run_ngspice(folder, deck_name, deck_text, timeout_s=3600):
    """Write deck_text to folder/deck_name and run ngspice -b there; return the log text."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    path = os.path.join(folder, deck_name)
    with open(path, "w") as f:
        f.write(deck_text)
    log = path.rsplit(".", 1)[0] + ".log"
    with open(log, "w") as out:
        try:
            rc = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout_s).returncode
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice on {path} ran past {timeout_s} s")
    text = open(log).read()
    bad = [l for l in text.splitlines()
           if l.lower().startswith(("error", "fatal")) or "timestep too small" in l.lower()
           or "simulation(s) aborted" in l.lower()]
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {path} (exit {rc}): {' | '.join(bad[:3])}")
    return text


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_wrdata(path, ncols):
    """ngspice wrdata writes pairs (time, value) for each vector; return time and the values."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * ncols or d.shape[0] < 10:
        raise BenchError(f"{path} has the wrong shape {d.shape}")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(ncols)]


def pair_edges(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge; returns (ref time, fb - ref)."""
    if len(fb_edges) == 0:
        raise BenchError("no feedback edge reached the PFD's flops")
    out = []
    for tr in ref_edges:
        k = np.argmin(np.abs(fb_edges - tr))
        if abs(fb_edges[k] - tr) < TREF / 2:
            out.append((tr, fb_edges[k] - tr))
        else:
            out.append((tr, np.nan))
    return np.array(out)


def control_lines(vdd, code, ndiv, trim=32, t6=0, itrim=3):
    """Static control pins of lq_top as voltage sources (the logic's levels during the run)."""
    bits = {}
    bits.update({f"b{k}": (code >> k) & 1 for k in range(6)})
    bits.update({f"n{k}": (ndiv >> k) & 1 for k in range(4)})
    bits.update({f"t{k}": (trim >> k) & 1 for k in range(6)})
    bits["t6"] = t6
    bits.update({f"itrim{k}": (itrim >> k) & 1 for k in range(3)})
    bits.update({"park": 0, "pk_lo": 0, "pk_hi": 0, "pre_en": 0, "cmp_clk": 0})
    return "\n".join(f"V{name} {name} 0 {vdd * b:g}" for name, b in bits.items())


TOP_PINS = ("vdd 0 ref i ib q qb en ring_en park rstb b0 b1 b2 b3 b4 b5 n0 n1 n2 n3 "
            "t0 t1 t2 t3 t4 t5 t6 itrim0 itrim1 itrim2 pk_lo pk_hi pre_en cmp_clk wide p0 p1 p2 p3 dec")


def loop_deck(includes, vdd, code, ndiv, vctl0, t_rel, ref_first, t_stop, tmax, title,
              single_edge=False):
    """The whole loop: lq_top with 250 fF on each output, the reference through 50 ohm with
    300 ps edges (rising edges cross vdd/2 at the source at ref_first + k 20 ns), the bias on
    from the operating point, ring_en rising at 1 ns, the PFD,
    div2 and NDIV released at t_rel, vctl and vc1 preset to vctl0. With single_edge (the
    pre-run), the reference has one rising edge, at ref_first, so that no reference edge
    between release and the first feedback edge pumps vctl and moves that edge."""
    inc = "\n".join(f".include {p}" for p in includes)
    tr = 300e-12
    # the reference: a pulse train whose rising edges cross vdd/2 at the source at ref_first
    # + k TREF (k may be negative: edges before release are ignored by the PFD in reset)
    td = (ref_first - tr / 2) % TREF
    if single_edge:
        src = f"PWL(0 0 {ref_first - tr / 2:.6e} 0 {ref_first + tr / 2:.6e} {vdd:g})"
    else:
        src = f"PULSE(0 {vdd:g} {td:.6e} {tr:g} {tr:g} {TREF / 2 - tr:.6e} {TREF:.6e})"
    return f"""* {title}
{inc}
Vdd vdd 0 {vdd:g}
Vsrc refsrc 0 {src}
Rsrc refsrc ref 50
Ven en 0 {vdd:g}
Vringen ring_en 0 PWL(0 0 1n 0 1.05n {vdd:g})
Vrstb rstb 0 PWL(0 0 {t_rel:.6e} 0 {t_rel + 50e-12:.6e} {vdd:g})
{control_lines(vdd, code, ndiv)}
Cli i 0 250f
Clib ib 0 250f
Clq q 0 250f
Clqb qb 0 250f
xtop {TOP_PINS} lq_top
.ic v(xtop.vctl)={vctl0:.4f} v(xtop.vc1)={vctl0:.4f}
.options method=trap klu
.tran 5p {t_stop:.6e} 0 {tmax:g}
.control
run
wrdata loop.dat v(xtop.xpfd.refs) v(xtop.xpfd.fbs) i(vdd) v(xtop.vctl) v(ref)
.endc
.end
"""


def analyse(folder, vdd, t_rel, n_last=20):
    """Edge offsets at the PFD's flops and supply power over the last n_last reference cycles."""
    t, (refs, fbs, idd, vctl, refpin) = read_wrdata(os.path.join(folder, "loop.dat"), 5)
    re = rising_edges(t, refs, vdd / 2)
    fe = rising_edges(t, fbs, vdd / 2)
    re = re[re > t_rel]
    fe = fe[fe > t_rel]
    if len(re) < n_last + 2:
        raise BenchError(f"only {len(re)} reference edges after release")
    pairs = pair_edges(re, fe)
    last = pairs[-n_last:]
    if np.any(np.isnan(last[:, 1])):
        raise BenchError("a reference edge in the last cycles has no feedback edge within half a period")
    err = pairs[:, 1]
    big = np.nonzero(~(np.abs(err) <= 50e-12))[0]
    settle = pairs[big[-1] + 1, 0] if len(big) and big[-1] + 1 < len(pairs) else (
        pairs[0, 0] if not len(big) else np.nan)
    t0, t1 = last[0, 0] - TREF, last[-1, 0]
    m = (t >= t0) & (t <= t1)
    p = -_trapz(idd[m], t[m]) / (t1 - t0) * vdd
    return {
        "phase_err_ps": float(np.max(np.abs(last[:, 1])) * 1e12),
        "step_ps": float(err[0] * 1e12) if not np.isnan(err[0]) else float("nan"),
        "settle_us": float((settle - t_rel) * 1e6) if not np.isnan(settle) else float("nan"),
        "power_mw": float(p * 1e3),
        "vctl_end_v": float(np.mean(vctl[m])),
        "errors": pairs,
    }


def first_fb_edge(folder, vdd, t_rel):
    """From a pre-run: the first feedback edge at fbs after release, and the reference's delay
    from its pin to refs."""
    t, (refs, fbs, idd, vctl, refpin) = read_wrdata(os.path.join(folder, "loop.dat"), 5)
    fe = rising_edges(t, fbs, vdd / 2)
    fe = fe[fe > t_rel]
    re = rising_edges(t, refs, vdd / 2)
    rp = rising_edges(t, refpin, vdd / 2)
    if len(fe) < 1 or len(re) < 1 or len(rp) < 1:
        raise BenchError("the pre-run saw no feedback edge or no reference edge")
    k = np.argmin(np.abs(re[-1] - rp))
    return float(fe[0]), float(re[-1] - rp[k])


def ring_deck(includes, vdd, code, vctl, t_stop, title):
    """The ring with its real bias alone, for the preset search: frequency at one code and vctl,
    over 10 cycles from T_SETTLE after ring_en rises."""
    inc = "\n".join(f".include {p}" for p in includes)
    bits = "\n".join(f"Vb{k} b{k} 0 {vdd * ((code >> k) & 1):g}" for k in range(6))
    return f"""* {title}
{inc}
Vdd vdd 0 {vdd:g}
Vbiasen bias_en 0 {vdd:g}
Ven en 0 PWL(0 0 1n 0 1.05n {vdd:g})
Vctl vctl 0 {vctl:g}
{bits}
xbias vdd 0 bias_en ib_cp ib_ring ib_duty ib_cmp vpark 0 0 lq_bias
Vcp ib_cp 0 0.7
Vdu ib_duty 0 0.7
Vcm ib_cmp 0 0.7
xring vdd 0 en vctl ib_ring b0 b1 b2 b3 b4 b5 osc lq_ring
Cosc osc 0 15f
.options method=trap
.tran 2p {t_stop:g} 0 10p
.control
run
meas tran t1 when v(osc)={vdd / 2:g} td={T_SETTLE:g} rise=1
meas tran t2 when v(osc)={vdd / 2:g} td={T_SETTLE:g} rise=11
let fmhz = 10 / (t2 - t1) / 1e6
echo "fmhz $&fmhz"
.endc
.end
"""


def ring_freq(folder, includes, vdd, code, vctl):
    text = run_ngspice(folder, "ring.sp", ring_deck(includes, vdd, code, vctl, T_SETTLE + 40e-9,
                                                    f"preset search: code {code}, vctl {vctl}"),
                       timeout_s=600)
    for line in text.splitlines():
        if line.startswith("fmhz "):
            return float(line.split()[1])
    raise BenchError(f"no frequency measured at code {code}, vctl {vctl}")


def find_preset(folder, includes, vdd, f_target_mhz):
    """What the band search and park would leave: the nearest code at vctl = 0.9 V (binary
    search, then the nearer of c and c+1), then vctl for f_target from a parabola through
    f(0.7), f(0.9) and f(1.1 V) in that band."""
    lo, hi = 0, 63
    cache = {}

    def f(code, v=0.9):
        key = (code, round(v, 3))
        if key not in cache:
            cache[key] = ring_freq(os.path.join(folder, f"c{code}_{v:.2f}"), includes, vdd, code, v)
        return cache[key]

    if f(hi) < f_target_mhz or f(lo) > f_target_mhz:
        raise BenchError(f"{f_target_mhz} MHz lies outside codes 0..63 at 0.9 V "
                         f"({f(lo):.0f}..{f(hi):.0f} MHz)")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid) <= f_target_mhz:
            lo = mid
        else:
            hi = mid
    code = lo if abs(f(lo) - f_target_mhz) <= abs(f(hi) - f_target_mhz) else hi
    # f(vctl) bends (the control legs turn on and off), so a parabola through 0.7, 0.9 and 1.1 V;
    # a straight chord from 0.7 to 1.1 V left the preset 38 mV off at tt
    vs = [0.7, 0.9, 1.1]
    p = np.polyfit(vs, [f(code, v) for v in vs], 2)
    roots = [r.real for r in np.roots([p[0], p[1], p[2] - f_target_mhz])
             if abs(r.imag) < 1e-9 and 0.4 <= r.real <= 1.4]
    if not roots:
        raise BenchError(f"no control voltage gives {f_target_mhz} MHz in band {code}")
    vctl = min(roots, key=lambda r: abs(r - 0.9))
    return code, vctl, cache
