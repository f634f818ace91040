"""The loop closed on behavioural blocks, then with blocks swapped one at a time for transistors.

A command bench (`make swap`: `signoff sim benches/blocks.toml swap --corner tt`): reads
$SIGNOFF_HEADER (models at the corner), takes each block either from tests/behavioural/ or from
cells/, and runs the loop bench's deck (benches/loopdeck.py) at N = 12 with a 1 ns phase step.
Step 0 is all behavioural; step k has the first k blocks of SWAP_ORDER as transistors.
Prints one line per step and the figures `swapK_phase_err_ps`, `swapK_power_mw`.

    python3 tests/loop_swap.py                 # every step, two runs at a time
    python3 tests/loop_swap.py --steps 0 3     # only those steps
"""
import argparse
import concurrent.futures as cf
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopdeck as ld  # noqa: E402

BLOCKS = ["lq_bias", "lq_pfd", "lq_cp", "lq_lpf", "lq_ring", "lq_duty", "lq_div2", "lq_obuf",
          "lq_ndiv", "lq_pre16", "lq_qdet", "lq_cmp"]
# blocks that don't act in the loop go first, then from the pump side to the ring
SWAP_ORDER = ["lq_qdet", "lq_cmp", "lq_pre16", "lq_bias", "lq_lpf", "lq_cp", "lq_pfd", "lq_obuf",
              "lq_ndiv", "lq_div2", "lq_duty", "lq_ring"]
NDIV = 12


def includes_for(step, header):
    real = set(SWAP_ORDER[:step])
    inc = [header] if header else []
    for b in BLOCKS:
        inc.append(os.path.join(ROOT, "cells" if b in real else "tests/behavioural", b + ".spice"))
    inc.append(os.path.join(ROOT, "cells", "lq_top.spice"))
    return inc


def run_step(step, base, header, vdd, t_stop):
    folder = os.path.join(base, f"step{step}")
    inc = includes_for(step, header)
    t0 = time.time()
    code, vctl0, _ = ld.find_preset(os.path.join(folder, "preset"), inc, vdd, 2 * NDIV * 50.0)
    t_rel = 10e-9
    pre = os.path.join(folder, "pre")
    ld.run_ngspice(pre, "loop.sp", ld.loop_deck(inc, vdd, code, NDIV, vctl0, t_rel,
                                               t_rel + 30e-9, t_rel + 33e-9, 10e-12,
                                               f"loop pre-run, step {step}", single_edge=True))
    t_fb1, d_ref = ld.first_fb_edge(pre, vdd, t_rel)
    ref_first = t_fb1 - 1e-9 - d_ref      # reference 1 ns ahead of the first feedback edge
    if ref_first < t_rel + 1e-9:
        raise ld.BenchError(f"the first feedback edge comes {1e9 * (t_fb1 - t_rel):.2f} ns after "
                            "release: too soon for a reference edge 1 ns ahead of it")
    main = os.path.join(folder, "main")
    ld.run_ngspice(main, "loop.sp", ld.loop_deck(inc, vdd, code, NDIV, vctl0, t_rel, ref_first,
                                                t_stop, 10e-12, f"loop, step {step}"))
    r = ld.analyse(main, vdd, t_rel)
    r.update(code=code, vctl0=vctl0, minutes=(time.time() - t0) / 60)
    return step, r


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--steps", type=int, nargs="*", default=list(range(len(SWAP_ORDER) + 1)))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--t-stop-us", type=float, default=1.5)
    a = ap.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.environ.get("SIGNOFF_NETLIST"):
        sys.exit("loop_swap: run under signoff (make swap): $SIGNOFF_HEADER/$SIGNOFF_NETLIST unset")
    open(os.environ["SIGNOFF_NETLIST"]).read()      # the cells are taken from cells/ by name
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    base = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "swap"))
    failed = 0
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run_step, s, base, header, vdd, a.t_stop_us * 1e-6): s for s in a.steps}
        results = {}
        for fu in cf.as_completed(futs):
            s = futs[fu]
            try:
                results[s] = fu.result()[1]
            except ld.BenchError as e:
                results[s] = None
                failed += 1
                print(f"step {s}: FAILED: {e}", flush=True)
    for s in sorted(results):
        r = results[s]
        if r is None:
            continue
        swapped = SWAP_ORDER[s - 1] if s else "none (all behavioural)"
        print(f"step {s:2d} +{swapped:24s} code {r['code']:2d} vctl0 {r['vctl0']:.3f} V  "
              f"step {r['step_ps']:7.1f} ps  settle {r['settle_us']:.3f} us  "
              f"last-20 {r['phase_err_ps']:6.1f} ps  power {r['power_mw']:6.2f} mW  "
              f"vctl {r['vctl_end_v']:.3f} V  {r['minutes']:.1f} min")
        print(f"swap{s}_phase_err_ps = {r['phase_err_ps']:.2f}")
        print(f"swap{s}_power_mw = {r['power_mw']:.3f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
