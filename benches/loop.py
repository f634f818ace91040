"""The `loop` bench: the whole transistor loop at N = 12 (I at 600 MHz, ring at 1200 MHz).

A command bench of signoff/lepus_quad.toml with every leaf in `cell`. At the corner that signoff
gives ($SIGNOFF_HEADER: models, temperature, vdd; $SIGNOFF_NETLIST: the cells), it
1. finds the preset that band search and park would leave: the ring with its real bias alone,
   binary search of the code at vctl = 0.9 V, the nearer of c and c+1, then vctl for 1200 MHz
   from a parabola through f at 0.7, 0.9 and 1.1 V in that band;
2. runs a 43 ns pre-run of the whole deck to find when the first feedback edge reaches the PFD's
   flops after release, and the reference's delay from its pin to the flops (the pre-run's
   reference has one edge, 30 ns after release, so no pump pulse moves that first edge);
3. runs the whole deck (cells/lq_top.spice: bias, PFD, pump, filter, ring, duty, div2, four
   buffers on 250 fF, NDIV, prescaler stopped, detector and comparator idle) from that preset with
   the reference, through 50 ohm with 300 ps edges, placed 1 ns ahead of the first feedback edge
   (a 1 ns phase step), for t_stop;
4. takes every rising edge of refs and fbs (the PFD's flop clocks, after its matched input
   stages) and prints
   phase_err_ps  largest |fb - ref| over the last 20 reference cycles
   power_mw      supply power over those cycles
   step_ps       the first edge offset (the phase step as applied)
   settle_us     time from release after which every offset stays within 50 ps
   preset_code, preset_vctl_v, vctl_end_v, sim_min (this bench's own wall time, minutes).
The model comparison (step_err_pct) needs the model, which is not built yet.
Exits non-zero, printing no figure, when a simulation or a measure fails.
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import loopdeck as ld  # noqa: E402

NDIV = 12
T_REL = 10e-9          # PFD, div2 and NDIV released
T_STOP = 1.5e-6        # settled within 50 ps by 0.58 us at tt (first transistor run)
TMAX = 20e-12          # 42 steps a ring cycle at 1.2 GHz at most; edges take smaller steps


def main():
    t_start = time.time()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and folder and vdd):
        sys.exit("loop: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD must be set "
                 "(run it through signoff)")
    vdd = float(vdd)
    for p in (header, netlist):
        if not os.path.exists(p):
            sys.exit(f"loop: {p} is missing")
    inc = [header, netlist, os.path.join(ROOT, "cells", "lq_top.spice")]
    try:
        code, vctl0, table = ld.find_preset(os.path.join(folder, "preset"), inc, vdd, 2 * NDIV * 50.0)
        pre = os.path.join(folder, "pre")
        ld.run_ngspice(pre, "loop.sp", ld.loop_deck(inc, vdd, code, NDIV, vctl0, T_REL,
                                                     T_REL + 30e-9, T_REL + 33e-9, TMAX,
                                                     "lepus-quad loop pre-run", single_edge=True))
        t_fb1, d_ref = ld.first_fb_edge(pre, vdd, T_REL)
        ref_first = t_fb1 - 1e-9 - d_ref
        if ref_first < T_REL + 1e-9:
            raise ld.BenchError(f"the first feedback edge comes {1e9 * (t_fb1 - T_REL):.2f} ns after "
                                "release: too soon for a reference edge 1 ns ahead of it")
        main_dir = os.path.join(folder, "main")
        ld.run_ngspice(main_dir, "loop.sp", ld.loop_deck(inc, vdd, code, NDIV, vctl0, T_REL, ref_first,
                                                          T_STOP, TMAX, "lepus-quad loop, N = 12"),
                       timeout_s=3 * 3600)
        r = ld.analyse(main_dir, vdd, T_REL)
    except ld.BenchError as e:
        sys.exit(f"loop: {e}")
    with open(os.path.join(folder, "loop_errors.csv"), "w") as f:
        f.write("# reference edge time (s), feedback minus reference at the PFD's flops (s)\n")
        for t, e in r["errors"]:
            f.write(f"{t:.6e},{e:.6e}\n")
    print(f"preset: code {code}, vctl {vctl0:.4f} V; ring at 0.9 V in that band "
          f"{table[(code, 0.9)]:.1f} MHz")
    print(f"preset_code = {code}")
    print(f"preset_vctl_v = {vctl0:.4f}")
    print(f"step_ps = {r['step_ps']:.1f}")
    print(f"settle_us = {r['settle_us']:.3f}")
    print(f"vctl_end_v = {r['vctl_end_v']:.4f}")
    print(f"phase_err_ps = {r['phase_err_ps']:.2f}")
    print(f"power_mw = {r['power_mw']:.3f}")
    print(f"sim_min = {(time.time() - t_start) / 60:.2f}")


if __name__ == "__main__":
    main()
