# -----------------------------------------------------------------------------
# loop.py  the loop at N = 12: settling, lock check, step compare
# -----------------------------------------------------------------------------
import argparse
import json
import os
import shutil
import sys
import time
from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import benchenv            # noqa: E402
import loopdeck as ld      # noqa: E402

NDIV         = 12
F_RING       = 2 * NDIV * ld.FREF
STEP_S       = 1e-9        # phase step: the reference 1 ns ahead of the first feedback edge
JOBS         = benchenv.processes()  # ngspice processes at once
# (a) behavioural ring and dividers, from release: at tt the last 20 cycles' worst offset was
# 2.8 ps ending at 2 us and 3.6 ps at 3 us (run of 21 Dec 2026, 03:04 UTC); the row allows 50
T_SETTLE     = 2.0e-6
T_COMPARE    = 0.5e-6      # (c) transistors, from the first reference edge
T_WHOLE      = 1.5e-6      # --settle: transistors alone, from release
N_CHECK      = 10          # (b) reference cycles on transistors, started in lock
OFFSET_S     = 200e-12     # (b) reference early for the first half, late for the second
N_SIGN       = 2           # (b) cycles after each offset change that show the correction's sign
DVC1_MIN_V   = 0.2e-3      # (b) least move of vc1 over them that counts as a correction
FB_EDGE_K    = 60          # behavioural fb edge: tanh(60 sin) rises in about 0.12 ns

RUNS = {
    "a": "settling run, behavioural ring and dividers fitted at this corner, transistor PFD, "
         "pump, filter and bias",
    "b": "ten reference cycles on transistors alone, started in lock",
    "c": "the transistor loop's first 0.5 us after the 1 ns step, against the model from the "
         "same preset whose ring runs at the creep run's frequency",
    "creep": "the ring alone with its real bias at the preset code and control, started as in "
             "the loop runs, against the model's ring table (start) and its own first period "
             "(creep)",
    "settle": "the whole transistor loop from the preset, 1.5 us",
}


# -----------------------------------------------------------------------------
# (a) Settling run: behavioural ring and dividers
# -----------------------------------------------------------------------------
def delay_pairs(folder):
    """name -> seconds from the pump helper's delays.csv (a header line first)."""
    path = os.path.join(folder, "delays.csv")
    if not os.path.exists(path):
        raise ld.BenchError(f"{path} was not written")
    with open(path) as fh:
        lines = [line.strip() for line in fh if line.strip()]
    out = {}
    for n, line in enumerate(lines[1:], 2):
        parts = [p.strip() for p in line.split(",")]
        try:
            if len(parts) != 2:
                raise ValueError(line)
            out[parts[0]] = float(parts[1])
        except ValueError:
            raise ld.BenchError(f"{path} line {n}: '{line}' is not a name and a number")
    return out


def divider_delay(pairs, ndiv):
    """Ring edge to the feedback pin: the delay to the PFD's flops at N less the reference's
    pin-to-flop delay, which stands for the matched input stage the transistor PFD adds."""
    fb = [v for k, v in pairs.items() if "ref" not in k.lower() and "reset" not in k.lower()
          and str(ndiv) in k]
    ref = [v for k, v in pairs.items() if "ref" in k.lower()]
    if len(fb) != 1 or len(ref) != 1:
        raise ld.BenchError(f"delays.csv: no single feedback delay at N = {ndiv} and reference "
                            f"delay among {sorted(pairs)}")
    d = fb[0] - ref[0]
    if not 0 < d < ld.TREF / 2:
        raise ld.BenchError(f"delays.csv: ring to feedback pin {d * 1e9:.3f} ns")
    return d


def behavioural_deck(env, p, coef, d_div, vctl0, c_ring, ref, t_stop):
    """Transistor bias, PFD, pump and filter with the ring's input capacitance on vctl; the ring
    and dividers as one phase integrator. phn is the feedback's advance in ns: it grows at
    1e9 (f_ring(vctl) / 2N fref - 1), and fb rises where fref (t - t0) + phn fref 1e-9 crosses
    a whole number, then reaches the PFD through a matched line of the divider's delay."""
    vdd = env.vdd
    t0 = ld.T_REL + 15e-9
    ratio = f"1e9*(({ld.horner(coef, 'v(vctl)-0.9')})/{2 * NDIV * ld.FREF:.6e}-1)"
    phase = f"{ld.FREF:.6e}*(time-{t0:.6e})+{ld.FREF * 1e-9:.6e}*v(phn)"
    return f"""* lepus-quad settling run, behavioural ring and dividers
.include {env.header}
.include {env.netlist}
Vdd vdd 0 {vdd:g}
{ref}
Vrstb rstb 0 PWL(0 0 {ld.T_REL:.6e} 0 {ld.T_REL + 50e-12:.6e} {vdd:g})
{ld.pump_lines(vdd, p.code, p.itrim, c_ring)}

* ring and dividers
Bph 0 phn I={ratio}
Cph phn 0 1
Rph phn 0 1e12
Bfb fbsrc 0 V={vdd:g}*(1+tanh({FB_EDGE_K}*sin(6.283185307*({phase}))))
Rline fbsrc line 50
Tdiv line 0 lineend 0 Z0=50 TD={d_div:.6e}
Rend lineend 0 50
Efb fbd 0 lineend 0 1
Rfb fbd fb 50

.ic v(vctl)={vctl0:.5f} v(vc1)={vctl0:.5f} v(phn)=0
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 4p {t_stop:.6e} 0 {ld.TMAX:g}
wrdata loop.dat {" ".join(ld.LOOP_PROBES).replace("xtop.", "")}
quit 0
.endc
.end
"""


def run_behavioural(folder, env, p, coef, d_div, vctl0, c_ring, ref, t_stop):
    ld.run_ngspice(folder, "loop.sp", behavioural_deck(env, p, coef, d_div, vctl0, c_ring, ref, t_stop))
    probes = tuple(probe.replace("xtop.", "") for probe in ld.LOOP_PROBES)
    t, cols = ld.read_vectors(os.path.join(folder, "loop.dat"), probes)
    ld.check_stop(t[-1], t_stop)
    return t, dict(zip(ld.LOOP_NAMES, cols))


def ring_table(env, folder, codes):
    """The ring bench's table at these codes, in one process."""
    try:
        import ring as ringbench
    except ImportError as err:
        raise ld.BenchError(f"the ring bench is missing: {err}")
    return ringbench.measure(env, folder, codes=codes, drift=False, jobs=1, dfdib=False)


def block_tables(env, folder, names):
    """The pump helper's block tables (pump, lpf, delays) in this run's own folder."""
    try:
        import blockchar
    except ImportError as err:
        raise ld.BenchError(f"the block characterisation is missing: {err}")
    figures = {}
    for name in names:
        figures.update(getattr(blockchar, name)(env, folder) or {})
    return figures


def part_a(env, folder, char, p):
    """The settling run from the band's curve (the ring bench at codes c-1 to c+1) and the
    divider's delay (delays.csv in char)."""
    code = p.code
    ring = os.path.join(folder, "ring")
    ring_table(env, ring, ld.park_codes(code))
    coef = ld.band_curve(ring, code)
    d_div = divider_delay(delay_pairs(char), NDIV)
    roots = [r.real for r in np.roots(coef - np.r_[0, 0, 0, F_RING])
             if abs(r.imag) < 1e-9 and -0.6 <= r.real <= 0.6]
    if not roots:
        raise ld.BenchError(f"the fitted band {code} never reaches {F_RING / 1e6:.0f} MHz")
    vctl0 = 0.9 + min(roots, key=abs)
    c_ring = ld.ring_input_cap(os.path.join(folder, "cin"), env.includes(), env.vdd, code, [vctl0])
    c_ring = c_ring[vctl0]

    pre = os.path.join(folder, "pre")
    t, w = run_behavioural(pre, env, p, coef, d_div, vctl0, c_ring,
                           ld.ref_edges(env.vdd, [ld.T_REL + 30e-9]), ld.T_REL + 33e-9)
    t_fb, d_ref = ld.first_edges(t, w, env.vdd)
    first = t_fb - STEP_S - d_ref
    main = os.path.join(folder, "main")
    t, w = run_behavioural(main, env, p, coef, d_div, vctl0, c_ring, ld.ref_pulse(env.vdd, first),
                           ld.T_REL + T_SETTLE)
    pairs = ld.pair_edges(ld.rising_edges(t, w["refs"], env.vdd / 2),
                          ld.rising_edges(t, w["fbs"], env.vdd / 2), ld.T_REL, ld.T_REL + T_SETTLE,
                          t[-1])
    ld.write_pairs(os.path.join(folder, "settle_errors.csv"), pairs)
    r = ld.lock_figures(pairs, t, w["idd"], w["vctl"], env.vdd, ld.T_REL)
    return {"phase_err_ps": r["phase_err_ps"], "settle_us": r["settle_us"],
            "step_a_ps": r["step_ps"], "vctl_end_a_v": r["vctl_end_v"],
            "preset_vctl_a_v": vctl0, "divider_delay_ns": d_div * 1e9,
            "ring_cin_ff": c_ring * 1e15}


# -----------------------------------------------------------------------------
# (b) Ten reference cycles on transistors, started in lock
# -----------------------------------------------------------------------------
CHECK_PROBES = ld.LOOP_PROBES + ("v(xtop.osc)", "v(i)")
CHECK_NAMES = ld.LOOP_NAMES + ("osc", "i")


def count_check(t, w, vdd, pairs, ndiv):
    """One feedback edge a reference period (pairs), 2N ring cycles and N cycles of I between
    successive feedback edges. Returns (ok, the counts seen)."""
    fb = ld.rising_edges(t, w["fbs"], vdd / 2)
    fb = fb[(fb >= pairs[0, 0] - ld.TREF / 2) & (fb < pairs[-1, 0] + ld.TREF / 2)]
    osc = ld.rising_edges(t, w["osc"], vdd / 2)
    i_out = ld.rising_edges(t, w["i"], vdd / 2)
    counts = [(int(np.sum((osc >= a) & (osc < b))), int(np.sum((i_out >= a) & (i_out < b))))
              for a, b in zip(fb[:-1], fb[1:])]
    ok = len(fb) == len(pairs) and all(c == (2 * ndiv, ndiv) for c in counts)
    return ok, counts


def correction_check(t, vc1, pairs, n_early, cycles=N_SIGN):
    """vc1 rises over the first cycles with the reference leading (up pulses) and falls over the
    first cycles with it lagging. Only the first cycles count: the loop's own correction soon
    turns the offset round."""
    def moved(k):
        a = pairs[k, 0] - ld.TREF / 2
        return float(np.interp(a + cycles * ld.TREF, t, vc1) - np.interp(a, t, vc1))
    rise, fall = moved(0), moved(n_early)
    return rise > DVC1_MIN_V and fall < -DVC1_MIN_V, rise, fall


def part_b(env, folder, p, t_fb, d_ref):
    n_early = N_CHECK // 2
    rising = [t_fb - d_ref + k * ld.TREF + (-OFFSET_S if k < n_early else OFFSET_S)
              for k in range(N_CHECK)]
    t_stop = rising[-1] + ld.TREF / 2 + 1e-9
    deck = ld.top_deck(ld_includes(env), env.vdd, "lepus-quad ten cycles started in lock",
                       ld.loop_sources(env.vdd, p.code, NDIV, ld.ref_edges(env.vdd, rising), p.itrim),
                       t_stop, CHECK_PROBES, ic={"xtop.vctl": p.vctl, "xtop.vc1": p.vctl})
    ld.run_ngspice(folder, "loop.sp", deck)
    t, cols = ld.read_vectors(os.path.join(folder, "loop.dat"), CHECK_PROBES)
    w = dict(zip(CHECK_NAMES, cols))
    pairs = ld.pair_edges(ld.rising_edges(t, w["refs"], env.vdd / 2),
                          ld.rising_edges(t, w["fbs"], env.vdd / 2), ld.T_REL, t_stop, t[-1])
    if len(pairs) != N_CHECK:
        raise ld.BenchError(f"{len(pairs)} reference periods in the check run, not {N_CHECK}")
    ld.write_pairs(os.path.join(folder, "check_errors.csv"), pairs)
    count_ok, counts = count_check(t, w, env.vdd, pairs, NDIV)
    sign_ok, rise, fall = correction_check(t, w["vc1"], pairs, n_early)
    power = ld.supply_power(t, w["idd"], env.vdd, pairs[0, 0] - ld.TREF / 2,
                            pairs[-1, 0] + ld.TREF / 2)
    return {"lock_count_ok": int(count_ok), "correction_sign_ok": int(sign_ok),
            "power_mw": power * 1e3, "vc1_rise_mv": rise * 1e3, "vc1_fall_mv": fall * 1e3,
            "counts": counts, "offsets_ps": [float(e * 1e12) for e in pairs[:, 1]]}


# -----------------------------------------------------------------------------
# (c) The transistor step response, and the whole settle
# -----------------------------------------------------------------------------
def ld_includes(env):
    return env.includes(os.path.join(env.root, "cells", "lq_top.spice"))


def transistor_step(env, folder, p, t_fb, d_ref, t_stop):
    first = t_fb - STEP_S - d_ref
    t, w = ld.run_loop(folder, ld_includes(env), env.vdd, p.code, NDIV, p.vctl,
                       ld.ref_pulse(env.vdd, first), t_stop, "lepus-quad loop, N = 12", p.itrim)
    pairs = ld.pair_edges(ld.rising_edges(t, w["refs"], env.vdd / 2),
                          ld.rising_edges(t, w["fbs"], env.vdd / 2), ld.T_REL, t_stop, t[-1])
    ld.write_pairs(os.path.join(folder, "step_errors.csv"), pairs)
    return t, w, pairs


def part_c(env, folder, p, t_fb, d_ref):
    t_stop = t_fb - STEP_S + T_COMPARE + ld.TREF
    _, _, pairs = transistor_step(env, folder, p, t_fb, d_ref, t_stop)
    return {"step_c_ps": float(pairs[0, 1] * 1e12), "pairs": pairs.tolist()}


def creep_ratio(f_periods, f_table):
    """(time from release, ratio): the ring alone's frequency each reference period against the
    model's table at the same code and control, at the period's middle."""
    f = np.asarray(f_periods, float)
    return (np.arange(len(f)) + 0.5) * ld.TREF, f / f_table


def model_fit(char):
    """The model from the pump, filter and delay tables and the band curves of run (a)."""
    return ld.model_part("fit").Fit.from_folder(char, partial_ring=True)


def step_error(fit, p, pairs, creep=None):
    """The model on the same band, itrim, preset control and step (the transistor run's first
    offset) against the transistor offsets over the first 0.5 us, as a share of the step. Given
    creep, the model's ring follows the ring alone's frequency from its start (creep_ratio)."""
    pairs = np.asarray(pairs)
    return float(ld.model_part("compare").step_error(
        fit, NDIV, p.code, p.itrim, p.vctl, float(pairs[0, 1]), pairs[:, 0], pairs[:, 1],
        creep=creep))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Preset:
    code:  int
    vctl:  float
    itrim: int


def preset(folder, code, vctl0, table):
    """Code, control and itrim that band search, kappa count and park would leave, from the
    ring parked in the loop."""
    itrim = ld.search_itrim(F_RING, table[(code, "lo")][0], table[(code, "hi")][0])
    with open(os.path.join(folder, "preset.csv"), "w") as fh:
        fh.write("code,level,f_mhz,vctl_v\n")
        for (c, level), (f, v) in sorted(table.items()):
            fh.write(f"{c},{level},{f / 1e6:.4f},{v:.5f}\n")
    p = Preset(code, vctl0, itrim)
    f_mid, v_mid = table[(code, "mid")]
    print(f"preset: code {code}, vctl {vctl0:.4f} V, itrim {itrim}, from the ring parked in the "
          f"loop ({f_mid / 1e6:.2f} MHz at vpark {v_mid:.4f} V)")
    return p


def print_figures(run, figures):
    print(f"{run}: {RUNS[run]}")
    for name, value in figures:
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name}: none (the offsets never stayed within {ld.LOCK_PS:.0f} ps)")


def print_preset(p):
    print(f"preset_code = {p.code}")
    print(f"preset_vctl_v = {p.vctl:.5g}")
    print(f"preset_itrim = {p.itrim}")


def two_runs(env, t_start):
    inc, char, search = ld_includes(env), env.path("char"), env.path("preset")

    def park(level):
        return lambda r: ld.park_run(os.path.join(search, f"r0_{level}"), inc, env.vdd,
                                     ld.park_codes(r["coarse"]), level)

    def settle(r):
        codes = ld.park_codes(r["coarse"])
        table = {(c, level): fv for level in ld.PARK_LEVELS for c, fv in r[f"park_{level}"].items()}
        return preset(env.folder, *ld.settle_preset(search, inc, env.vdd, F_RING, table, codes,
                                                    jobs=JOBS))

    creep_count = int(np.ceil(T_COMPARE / ld.TREF)) + 3
    # (function, needs, processes), listed in the order free processes take them up: the preset
    # search (a further round of park runs takes every process), the transistor runs, then the
    # tables and the pump's long charge run
    tasks = {
        "coarse":   (lambda r: ld.coarse_code(os.path.join(search, "coarse"), inc, env.vdd,
                                              F_RING), (), 1),
        "park_mid": (park("mid"), ("coarse",), 1),
        "park_lo":  (park("lo"), ("coarse",), 1),
        "park_hi":  (park("hi"), ("coarse",), 1),
        "preset":   (settle, ("park_mid", "park_lo", "park_hi"), JOBS),
        "pre":      (lambda r: ld.prerun(env.path("pre"), inc, env.vdd, r["preset"].code, NDIV,
                                         r["preset"].vctl, r["preset"].itrim), ("preset",), 1),
        "c":        (lambda r: part_c(env, env.path("c"), r["preset"], *r["pre"]), ("pre",), 1),
        "delays":   (lambda r: block_tables(env, char, ("delays",)), ("preset",), 1),
        "creep":    (lambda r: ld.ring_creep(env.path("creep"), env.includes(), env.vdd,
                                             r["preset"].code, r["preset"].vctl, ld.T_REL,
                                             creep_count), ("preset",), 1),
        "a":        (lambda r: part_a(env, env.path("a"), char, r["preset"]),
                     ("preset", "delays"), 1),
        "b":        (lambda r: part_b(env, env.path("b"), r["preset"], *r["pre"]), ("pre",), 1),
        "pump":     (lambda r: block_tables(env, char, ("pump",)), ("preset",), 1),
        "lpf":      (lambda r: block_tables(env, char, ("lpf",)), (), 1),
    }
    r = ld.run_graph(JOBS, tasks)
    p, a, b, c = r["preset"], r["a"], r["b"], r["c"]
    shutil.copy(os.path.join(env.path("a"), "ring", "ring_table.csv"), char)
    fit = model_fit(char)
    t_creep, ratio = creep_ratio(r["creep"], fit.ring.f(p.code, p.vctl))
    with open(env.path("ring_creep.csv"), "w") as fh:
        fh.write("t_from_release_s,f_hz,ratio\n")
        for t, f, q in zip(t_creep, r["creep"], ratio):
            fh.write(f"{t:.6e},{f:.6e},{q:.7f}\n")
    with open(env.path("loop_runs.json"), "w") as fh:
        json.dump({"a": a, "b": b, "c": c, "creep": list(map(float, r["creep"]))}, fh, indent=1)
    err = step_error(fit, p, c["pairs"], (t_creep, ratio))
    err_static = step_error(fit, p, c["pairs"])

    print_preset(p)
    print_figures("a", [("phase_err_ps", a["phase_err_ps"]), ("settle_us", a["settle_us"]),
                        ("step_a_ps", a["step_a_ps"]), ("vctl_end_a_v", a["vctl_end_a_v"]),
                        ("preset_vctl_a_v", a["preset_vctl_a_v"]),
                        ("divider_delay_ns", a["divider_delay_ns"]),
                        ("ring_cin_ff", a["ring_cin_ff"])])
    print(f"b: feedback minus reference (ps) {', '.join(f'{e:.1f}' for e in b['offsets_ps'])}; "
          f"ring and I cycles between feedback edges {b['counts']}")
    print_figures("b", [("lock_count_ok", b["lock_count_ok"]),
                        ("correction_sign_ok", b["correction_sign_ok"]),
                        ("vc1_rise_mv", b["vc1_rise_mv"]), ("vc1_fall_mv", b["vc1_fall_mv"]),
                        ("power_mw", b["power_mw"])])
    print_figures("creep", [("ring_start_pct", 100.0 * (ratio[0] - 1.0)),
                            ("ring_creep_pct", 100.0 * (ratio[-1] / ratio[0] - 1.0)),
                            ("ring_creep_f0_mhz", r["creep"][0] / 1e6)])
    print("step_err_static_pct: the same comparison with the model's ring held at its table")
    print_figures("c", [("step_c_ps", c["step_c_ps"]), ("step_err_static_pct", err_static),
                        ("step_err_pct", err)])
    print(f"sim_min = {(time.time() - t_start) / 60:.2f}")


def whole_settle(env, t_start):
    p = preset(env.folder, *ld.find_preset(env.path("preset"), ld_includes(env), env.vdd, F_RING,
                                           jobs=JOBS))
    t_fb, d_ref = ld.prerun(env.path("pre"), ld_includes(env), env.vdd, p.code, NDIV, p.vctl,
                            p.itrim)
    t, w, pairs = transistor_step(env, env.path("settle"), p, t_fb, d_ref, ld.T_REL + T_WHOLE)
    r = ld.lock_figures(pairs, t, w["idd"], w["vctl"], env.vdd, ld.T_REL)
    print_preset(p)
    print_figures("settle", [("phase_err_ps", r["phase_err_ps"]), ("settle_us", r["settle_us"]),
                             ("step_ps", r["step_ps"]), ("vctl_end_v", r["vctl_end_v"]),
                             ("power_mw", r["power_mw"])])
    print(f"sim_min = {(time.time() - t_start) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description="the loop at N = 12")
    parser.add_argument("--settle", action="store_true",
                        help="the whole transistor settle in place of the two-run method")
    args = parser.parse_args()
    t_start = time.time()
    env = benchenv.read("loop")
    try:
        if args.settle:
            whole_settle(env, t_start)
        else:
            two_runs(env, t_start)
    except (ld.BenchError, RuntimeError, ValueError, OSError) as err:
        benchenv.fail("loop", str(err))


if __name__ == "__main__":
    main()
