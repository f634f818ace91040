# -----------------------------------------------------------------------------
# loop_swap.py  the loop on behavioural blocks, swapped one at a time
# -----------------------------------------------------------------------------
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv            # noqa: E402
import loopdeck as ld      # noqa: E402

BLOCKS = ["lq_bias", "lq_pfd", "lq_cp", "lq_lpf", "lq_ring", "lq_duty", "lq_div2", "lq_obuf",
          "lq_ndiv", "lq_pre16", "lq_qdet", "lq_cmp"]
# blocks that don't act in the loop first, then from the pump side to the ring
SWAP_ORDER = ["lq_qdet", "lq_cmp", "lq_pre16", "lq_bias", "lq_lpf", "lq_cp", "lq_pfd", "lq_obuf",
              "lq_ndiv", "lq_div2", "lq_duty", "lq_ring"]
NDIV = 12
F_RING = 2 * NDIV * ld.FREF
STEP_S = 1e-9


def subcircuits(netlist):
    """The cells of signoff's netlist by name, each from .subckt to .ends."""
    text = open(netlist).read()
    found = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[m.group(1).lower()] = m.group(0)
    missing = [b for b in BLOCKS if b not in found]
    if missing:
        raise ld.BenchError(f"{netlist} holds no {', '.join(missing)}")
    return found


def step_cells(folder, step, cells):
    """Step k: the first k blocks of SWAP_ORDER on transistors, the rest behavioural."""
    real = set(SWAP_ORDER[:step])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as fh:
        for b in BLOCKS:
            if b in real:
                fh.write(cells[b] + "\n")
            else:
                fh.write(open(os.path.join(ROOT, "tests", "behavioural", b + ".spice")).read())
    return path


def run_step(env, step, cells, t_stop):
    folder = env.path(f"step{step}")
    inc = [env.header, step_cells(folder, step, cells), os.path.join(ROOT, "cells", "lq_top.spice")]
    t0 = time.time()
    code, vctl0, _ = ld.find_preset(os.path.join(folder, "preset"), inc, env.vdd, F_RING, jobs=1)
    t_fb, d_ref = ld.prerun(os.path.join(folder, "pre"), inc, env.vdd, code, NDIV, vctl0)
    t_stop = ld.T_REL + t_stop
    t, w = ld.run_loop(os.path.join(folder, "main"), inc, env.vdd, code, NDIV, vctl0,
                       ld.ref_pulse(env.vdd, t_fb - STEP_S - d_ref), t_stop, f"loop, step {step}")
    pairs = ld.pair_edges(ld.rising_edges(t, w["refs"], env.vdd / 2),
                          ld.rising_edges(t, w["fbs"], env.vdd / 2), ld.T_REL, t_stop, t[-1])
    r = ld.lock_figures(pairs, t, w["idd"], w["vctl"], env.vdd, ld.T_REL)
    r.update(code=code, vctl0=vctl0, minutes=(time.time() - t0) / 60)
    return r


def main():
    parser = argparse.ArgumentParser(description="the loop swap test")
    parser.add_argument("--steps", type=int, nargs="*", default=list(range(len(SWAP_ORDER) + 1)))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--t-stop-us", type=float, default=1.5)
    args = parser.parse_args()
    env = benchenv.read("swap")
    try:
        cells = subcircuits(env.netlist)
    except (ld.BenchError, OSError) as err:
        benchenv.fail("swap", str(err))
    tasks = [(run_step, (env, s, cells, args.t_stop_us * 1e-6)) for s in args.steps]
    results, failed = {}, 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {s: pool.submit(fn, *a) for s, (fn, a) in zip(args.steps, tasks)}
        for s, fu in futures.items():
            try:
                results[s] = fu.result()
            except (ld.BenchError, RuntimeError, OSError) as err:
                failed += 1
                print(f"step {s}: failed: {err}", flush=True)
    for s in sorted(results):
        r = results[s]
        swapped = SWAP_ORDER[s - 1] if s else "none (all behavioural)"
        print(f"step {s:2d} +{swapped:24s} code {r['code']:2d} vctl0 {r['vctl0']:.3f} V  "
              f"step {r['step_ps']:7.1f} ps  settle {r['settle_us']:.3f} us  "
              f"last 20 {r['phase_err_ps']:6.1f} ps  power {r['power_mw']:6.2f} mW  "
              f"vctl {r['vctl_end_v']:.3f} V  {r['minutes']:.1f} min")
        print(f"swap{s}_phase_err_ps = {r['phase_err_ps']:.2f}")
        print(f"swap{s}_power_mw = {r['power_mw']:.3f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
