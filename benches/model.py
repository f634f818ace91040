# -----------------------------------------------------------------------------
# model.py  block tables, loop model fit, loop figures
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# the root goes first: this file's own name would hide the model package
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import benchenv  # noqa: E402
from model import drift, fit, jitter, linear, search  # noqa: E402

RATIOS        = range(12, 25, 2)
JITTER_RATIO  = 24
NDIVS         = range(6, 13)
LOCK_SCRIPT   = os.path.join(ROOT, "tests", "logic", "run_lock.py")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Block characterisation, in parallel
# -----------------------------------------------------------------------------
def in_parallel(jobs):
    """Run (name, function) jobs in threads; the first failure raises with its name."""
    failures = {}

    def run(name, function):
        try:
            function()
        except Exception as err:  # every failure of a block bench stops this bench
            failures[name] = err

    threads = [threading.Thread(target=run, args=job) for job in jobs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        name, err = next(iter(failures.items()))
        raise BenchError(f"{name}: {type(err).__name__}: {err}")


def write_corner(path, env, ring_figures):
    names = ("vpark_v", "vpark_lo_v", "vpark_hi_v")
    missing = [name for name in names if name not in ring_figures]
    if missing:
        raise BenchError(f"the ring bench returned no {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write("name,value\n")
        handle.write(f"vdd_v,{env.vdd}\ntemp_c,{env.temp}\n")
        for name in names:
            handle.write(f"{name},{ring_figures[name]:.6f}\n")


def lock_point(folder):
    """Band and control at ratio 24 from the ring table and park levels alone."""
    partial = fit.Fit(fit.read_ring(folder), None, None, None, fit.read_corner(folder))
    choice = search.choose(partial, JITTER_RATIO)
    if choice.cal_fail:
        raise BenchError(f"the band search fails at ratio {JITTER_RATIO}")
    return choice.code, partial.ring.vctl_for(choice.code, JITTER_RATIO * fit.FREF)


def characterise(env, tables):
    try:
        import blockchar
        import noisechar
        import ring
    except ImportError as err:
        raise BenchError(f"a block bench is missing: {err}") from None
    sub = lambda name: os.path.join(env.folder, name)
    os.makedirs(tables, exist_ok=True)

    def ring_then_noise():
        figures = ring.measure(env, sub("ring"), codes=range(64), drift=True)
        for name in ("ring_table.csv", "ring_drift.csv"):
            shutil.copy(os.path.join(sub("ring"), name), tables)
        write_corner(os.path.join(tables, "corner.csv"), env, figures)
        code, vctl = lock_point(tables)
        noisechar.characterise(env, sub("noise"), code, vctl)

    jobs = [("ring and noise", ring_then_noise),
            ("pump", lambda: blockchar.pump(env, sub("pump"))),
            ("lpf", lambda: blockchar.lpf(env, sub("lpf"))),
            ("delays", lambda: blockchar.delays(env, sub("delays")))]
    in_parallel(jobs)
    for source, names in (("pump", ("pump_table.csv", "pump_charge.csv")), ("lpf", ("lpf.csv",)),
                          ("delays", ("delays.csv",)), ("noise", ("noise.csv", "noise_params.csv"))):
        for name in names:
            path = os.path.join(sub(source), name)
            if not os.path.exists(path):
                raise BenchError(f"{source} wrote no {name}")
            shutil.copy(path, tables)


# -----------------------------------------------------------------------------
# Lock time from the logic bench
# -----------------------------------------------------------------------------
def lock_times(tables):
    if not os.path.exists(LOCK_SCRIPT):
        raise BenchError(f"{os.path.relpath(LOCK_SCRIPT, ROOT)} is missing: no lock time")
    done = subprocess.run([sys.executable, LOCK_SCRIPT, tables], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise BenchError(f"run_lock.py failed (exit {done.returncode}): {' | '.join(tail)}")
    found = {int(m.group(1)): float(m.group(2))
             for m in re.finditer(r"^lock_us_n(\d+)\s*=\s*(\S+)\s*$", done.stdout, re.MULTILINE)}
    missing = [n for n in NDIVS if n not in found]
    if missing:
        raise BenchError(f"run_lock.py printed no lock_us_n{missing[0]}")
    return found


# -----------------------------------------------------------------------------
# Figures from one folder of tables
# -----------------------------------------------------------------------------
def figures(tables, with_lock=True):
    """(figures as (name, value), lines without '=') from the tables in one folder."""
    model = fit.Fit.from_folder(tables)
    lines, rows = [], []
    for ratio in RATIOS:
        choice = search.choose(model, ratio)
        if choice.cal_fail:
            raise BenchError(f"the band search fails at ratio {ratio} ({choice})")
        gain = linear.loop_gain(model, ratio, choice.code, choice.itrim)
        bw, pm = linear.bandwidth_margin(model, ratio, choice.code, choice.itrim)
        rows.append((ratio, choice, gain, bw, pm))
        lines.append(f"ratio {ratio}: code {choice.code}, itrim {choice.itrim}, vctl {gain.vctl:.3f} V, "
                     f"local kappa {100 * gain.kappa:.1f} %/V, pump gain {1e6 * gain.icp:.1f} uA, "
                     f"bandwidth {bw / 1e6:.2f} MHz, margin {pm:.1f} deg")

    _, choice24, gain24, _, _ = rows[-1]
    parts = jitter.jitter(model, JITTER_RATIO, choice24.code, choice24.itrim)
    lines.append("jitter is an estimate from simulated sensitivities and device noise, "
                 "shaped by the sampled loop's transfer functions")

    itrim_at = {ratio: choice.itrim for ratio, choice, _, _, _ in rows}
    try:
        hold = drift.worst_hold(model, RATIOS)
        if hold.margin_v >= 0:
            drift.ramp_run(model, hold, itrim_at[hold.ratio])
    except drift.LockLost as lost:
        hold = None
        lines.append(f"drift: lock lost, {lost}; drift_hold_margin_v is not given")
    if hold is not None:
        ends = [f"{vdd:g} V, {temp:g} C" for vdd, temp in (hold.start, hold.stop)]
        lines.append(f"drift: least margin at ratio {hold.ratio}, code {hold.code}, searched at "
                     f"{ends[0]}, held to {ends[1]}, control {hold.vctl_v:.3f} V")
        if hold.margin_v < 0:
            lines.append("drift: lock lost, the control at lock leaves 0.5 to 1.3 V along the ramp")

    out = [("bw_min_mhz", min(r[3] for r in rows) / 1e6),
           ("bw_max_mhz", max(r[3] for r in rows) / 1e6),
           ("pm_min_deg", min(r[4] for r in rows)),
           ("vctl_min_v", min(r[2].vctl for r in rows)),
           ("vctl_max_v", max(r[2].vctl for r in rows)),
           ("jitter_ps", 1e12 * parts["total"])]
    out += [(f"jitter_{name}_ps", 1e12 * parts[name]) for name in jitter.SOURCES]
    out += [("drift_hold_margin_v", hold.margin_v)] if hold is not None else []
    out += [("kappa_local_min_pct_v", 100 * min(r[2].kappa for r in rows)),
            ("kappa_local_max_pct_v", 100 * max(r[2].kappa for r in rows)),
            ("pump_gain_ua", 1e6 * gain24.icp)]
    if with_lock:
        times = lock_times(tables)
        out += [(f"lock_us_n{n}", times[n]) for n in NDIVS]
        out.append(("lock_us", max(times.values())))
    return out, lines


def main():
    start = time.time()
    env = benchenv.read("model")
    tables = env.path("tables")
    try:
        characterise(env, tables)
        out, lines = figures(tables)
    except (BenchError, fit.FitError) as err:
        benchenv.fail("model", str(err))
    for line in lines:
        print(line)
    for name, value in out + [("sim_min", (time.time() - start) / 60)]:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
