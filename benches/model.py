# -----------------------------------------------------------------------------
# model.py  block tables, loop model fit, loop figures
# -----------------------------------------------------------------------------
import heapq
import itertools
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

RATIOS           = range(12, 25, 2)
JITTER_RATIO     = 24
NDIVS            = range(6, 13)
PROCESSES        = benchenv.processes()   # ngspice processes at once, every characterisation
NOISE_PROCESSES  = min(3, PROCESSES)      # the noise run's own limit within those
NOISE_RESERVE    = 1          # slots kept for the noise run while none of its runs goes
LOCK_SCRIPT      = os.path.join(ROOT, "tests", "logic", "run_lock.py")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# One pool of ngspice processes
# -----------------------------------------------------------------------------
class NgspiceSlots:
    """Holds every ngspice run of this process to `count` at once while installed.

    The block benches start ngspice through subprocess.run, each with its own parallelism; this
    queues their runs on one pool and leaves the runs themselves unchanged. A free slot goes to
    the waiting run whose folder comes first in `order` (a list of groups of folders; any other
    folder last), first come, first served within a group, and `reserve` slots stay with the
    first group until first_done(): a chain of short runs would otherwise lose its slot to a
    waiting long run in the moment between two of its own. Slots that the first group already
    holds count towards its reserve, so none stands idle while its chain waits on its own runs.
    Each run's folder, deck and times go to a log.
    """

    def __init__(self, count, log_path, order=(), reserve=0):
        self.free = count
        self.rank = {os.path.abspath(folder): rank
                     for rank, group in enumerate(order) for folder in group}
        self.last = len(order)
        self.reserve = reserve
        self.log_path = log_path
        self.turn = threading.Condition()
        self.waiting = []
        self.tickets = itertools.count()
        self.start = time.time()
        self.rows = []
        self.busy = 0
        self.first_busy = 0
        self.most = 0
        self.plain_run = None

    def _acquire(self, folder):
        rank = self.rank.get(os.path.abspath(folder or "."), self.last)
        ticket = (rank, next(self.tickets))
        with self.turn:
            heapq.heappush(self.waiting, ticket)
            while (self.free <= (self._held() if rank else 0)
                   or self.waiting[0] != ticket):
                self.turn.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.busy += 1
            if rank == 0:
                self.first_busy += 1
            self.most = max(self.most, self.busy)
            self.turn.notify_all()
        return rank

    def _held(self):
        return max(0, self.reserve - self.first_busy)

    def first_done(self):
        with self.turn:
            self.reserve = 0
            self.turn.notify_all()

    def _release(self, rank, row):
        with self.turn:
            self.free += 1
            self.busy -= 1
            if rank == 0:
                self.first_busy -= 1
            self.rows.append(row)
            self.turn.notify_all()

    def run(self, args, *rest, **options):
        program = args[0] if isinstance(args, (list, tuple)) and args else ""
        if os.path.basename(str(program)) != "ngspice":
            return self.plain_run(args, *rest, **options)
        folder = options.get("cwd") or ""
        rank = self._acquire(folder)
        began = time.time()
        try:
            return self.plain_run(args, *rest, **options)
        finally:
            self._release(rank, (began - self.start, time.time() - self.start, folder,
                                 str(args[-1])))

    def __enter__(self):
        self.plain_run = subprocess.run
        subprocess.run = self.run
        return self

    def __exit__(self, *exc):
        subprocess.run = self.plain_run
        with open(self.log_path, "w") as handle:
            handle.write("start_s,end_s,folder,deck\n")
            for row in sorted(self.rows):
                handle.write("%.1f,%.1f,%s,%s\n" % row)
        return False


# -----------------------------------------------------------------------------
# Block characterisation, in parallel
# -----------------------------------------------------------------------------
def in_parallel(jobs):
    """Run (name, function) jobs in threads: {name: (result, minutes)}; the first failure raises
    with its name once every job has ended."""
    done, failures = {}, {}

    def run(name, function):
        began = time.time()
        try:
            done[name] = (function(), (time.time() - began) / 60)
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
    return done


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


def characterise(env, tables, noise=True, drift=True):
    """Every block's tables at env's corner into tables; lines that name the run of each.

    The noise run does not wait for the ring table: noisechar.lock_point finds its band and
    control at 1200 MHz by single-code runs at vdd / 2, while the table, pump, filter and delays
    run beside it.
    """
    try:
        import blockchar
        import noisechar
        import ring
    except ImportError as err:
        raise BenchError(f"a block bench is missing: {err}") from None
    sub = lambda name: os.path.join(env.folder, name)
    os.makedirs(tables, exist_ok=True)
    # the noise run's chain is the longest, so its runs go first, then the ring start's one long
    # run; the ring table's short drift runs come last and fill the end
    slots = NgspiceSlots(PROCESSES, env.path("ngspice_runs.csv"),
                         [(sub("lock"), sub("noise")),
                          (sub("start"), sub("pump"), sub("lpf"), sub("delays"))],
                         NOISE_RESERVE if noise else 0)

    def ring_table():
        return ring.measure(env, sub("ring"), codes=range(64), drift=drift, jobs=PROCESSES,
                            dfdib=False)

    def noise_run():
        try:
            code, vctl, f_hz = noisechar.lock_point(env, sub("lock"))
            noisechar.characterise(env, sub("noise"), code, vctl, processes=NOISE_PROCESSES)
        finally:
            slots.first_done()
        return code, vctl, f_hz

    jobs = [("ring", ring_table),
            ("pump", lambda: blockchar.pump(env, sub("pump"))),
            ("lpf", lambda: blockchar.lpf(env, sub("lpf"))),
            ("delays", lambda: blockchar.delays(env, sub("delays"))),
            ("start", lambda: blockchar.ring_start(env, sub("start")))]
    if noise:
        jobs.insert(1, ("noise", noise_run))
    with slots:
        done = in_parallel(jobs)

    write_corner(os.path.join(tables, "corner.csv"), env, done["ring"][0])
    made = {"ring": ("ring_table.csv",) + (("ring_drift.csv",) if drift else ()),
            "pump": ("pump_table.csv", "pump_charge.csv"), "lpf": ("lpf.csv",),
            "delays": ("delays.csv",), "start": ("ring_start.csv",),
            "noise": ("noise.csv", "noise_params.csv")}
    for source in done:
        for name in made[source]:
            path = os.path.join(sub(source), name)
            if not os.path.exists(path):
                raise BenchError(f"{source} wrote no {name}")
            shutil.copy(path, tables)

    runs = {"ring": "ring.measure, 64 codes" + (" and the drift ends" if drift else ""),
            "pump": "blockchar.pump", "lpf": "blockchar.lpf", "delays": "blockchar.delays",
            "start": "blockchar.ring_start"}
    if noise:
        code, vctl, f_hz = done["noise"][0]
        runs["noise"] = (f"noisechar.lock_point (its runs in {sub('lock')}) found code {code}, "
                         f"vctl {vctl:.4f} V ({f_hz / 1e6:.2f} MHz); noisechar.characterise there")
    lines = [f"run {name}: {runs[name]} in {sub(name)}, {minutes:.2f} min, "
             f"wrote {', '.join(made[name] + (('corner.csv',) if name == 'ring' else ()))}"
             for name, (_, minutes) in done.items()]
    lines.append(f"ngspice: at most {slots.most} processes at once, {len(slots.rows)} runs, "
                 f"logged in {env.path('ngspice_runs.csv')}")
    return lines, (done["noise"][0][:2] if noise else None)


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
FIGURE_RUNS = (
    ("bw_min_mhz, bw_max_mhz, pm_min_deg, kappa_local_*, pump_gain_ua, pump_trim_ratio",
     "the ring, pump, lpf and delays runs"),
    ("vctl_min_v, vctl_max_v", "the ring run (table and park levels)"),
    ("jitter_ps, jitter_*_ps", "the noise run, with the ring, pump, lpf and delays runs"),
    ("drift_hold_margin_v", "the ring run's drift ends"),
    ("lock_us, lock_us_n*", "tests/logic/run_lock.py, the logic around the plant on these tables"),
)


def figures(tables, with_lock=True, noise_point=None):
    """(figures as (name, value), lines without '=') from the tables in one folder; noise_point
    is the noise run's (code, vctl)."""
    model = fit.Fit.from_folder(tables)
    choices = {ratio: search.choose(model, ratio) for ratio in RATIOS}
    failed = [choice for choice in choices.values() if choice.cal_fail]
    if failed:
        raise BenchError("the band search fails (cal_fail) at " + "; ".join(
            f"ratio {c.ratio}: code {c.code} counts {c.count_park} at vpark against "
            f"{search.target(c.ratio)}" for c in failed))
    lines, rows = [], []
    for ratio, choice in choices.items():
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
    if noise_point is not None:
        code, vctl = noise_point
        band = "the same band" if code == choice24.code else "another band"
        lines.append(f"jitter: noise run at code {code}, vctl {vctl:.3f} V; the search's band at "
                     f"ratio {JITTER_RATIO} is code {choice24.code}, vctl {gain24.vctl:.3f} V "
                     f"({band})")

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
            ("pump_gain_ua", 1e6 * gain24.icp),
            ("pump_trim_ratio", model.pump.gain(gain24.vctl, 15) / model.pump.gain(gain24.vctl, 0))]
    if with_lock:
        times = lock_times(tables)
        out += [(f"lock_us_n{n}", times[n]) for n in NDIVS]
        out.append(("lock_us", max(times.values())))
    return out, lines


def main():
    start = time.time()
    env = benchenv.read("model")
    tables = env.path("tables")
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(start))
    try:
        runs, noise_point = characterise(env, tables)
        out, lines = figures(tables, noise_point=noise_point)
    except (BenchError, fit.FitError) as err:
        benchenv.fail("model", str(err))
    print(f"model bench at {env.corner} ({env.vdd:g} V, {env.temp:g} C), started {stamp}")
    for line in runs + [f"from {names}: {source}" for names, source in FIGURE_RUNS] + lines:
        print(line)
    for name, value in out + [("sim_min", (time.time() - start) / 60)]:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
