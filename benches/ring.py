"""The `ring` bench: lq_ring with its real bias, all 64 codes at vctl 0.5, 0.9 and 1.3 V.

A command bench (signoff/lepus_quad.toml, cell = ["lq_ring", "lq_bias"]). At the corner that signoff
gives ($SIGNOFF_HEADER: models, temperature, vdd; $SIGNOFF_NETLIST: the cells) it
1. instantiates lq_bias (en = 1; ib_ring feeds the ring's ib; ib_cp, ib_duty and ib_cmp end in
   0.7 V sources so they see a load; vpark open) and lq_ring with en, vctl and the code pins from
   ideal sources, osc loaded by 15 fF. If the netlist holds no lq_bias, an ideal 40 uA source
   feeds ib instead and the run says so (a line without '=').
2. runs two ngspice processes in parallel (codes 0-31 and 32-63), each one transient per vctl
   (a .control loop alters the vctl source): the operating point is taken with the ring stopped
   (en = 0, so the bias starts settled), en rises at 0.5 ns, then the code steps through its half,
   one window per code: a settle part (0.6 ns + 1 cycle; 8 ns more for the first code) and a
   measuring part of at least 5 full cycles of osc; trap, 14 ps maximum step (>= 45 steps a cycle).
3. takes the rising and falling vdd/2 crossings of osc in each measuring part (linear
   interpolation): f = cycles / time between the first and last rising crossing, duty = mean high
   time / mean period. The ring cell's own supply (a separate source) gives its current.

Figures (name = number):
  f_low_mhz        lowest f over all codes at vctl 0.5 V
  f_high_mhz       highest f over all codes at vctl 1.3 V
  overlap_steps    least over adjacent pairs (c, c+1) of (f(c,1.3) - f(c+1,0.5)) / (f(c+1,0.9) - f(c,0.9))
  step_ratio       largest / smallest step f(c+1,0.9) - f(c,0.9)
  step_min_mhz, step_max_mhz
  duty_err_pct     worst |duty - 50| at osc over all codes and the three controls
  kappa_min_pct_v, kappa_max_pct_v   chord (f(c,1.3) - f(c,0.5)) / 0.8 V / f(c,0.9), least and largest
  f0_park_mhz, f63_park_mhz          codes 0 and 63 at 0.9 V
  power_mw         ring cell supply power plus its bias share (ib_ring x vdd) at vctl 0.9 V, at the
                   code whose f(0.9 V) is nearest 1200 MHz (power_code is that code)
  sim_min          this bench's wall time, minutes

Table $SIGNOFF_DIR/ring_table.csv, one row a code, header line first; columns:
  code              0..63 (b0 = LSB)
  f_0p5_mhz, f_0p9_mhz, f_1p3_mhz         osc frequency in MHz at vctl 0.5, 0.9, 1.3 V
  duty_0p5_pct, duty_0p9_pct, duty_1p3_pct  osc duty in % (high time / period) at those controls
  iring_0p9_ua      ring cell supply current in uA at vctl 0.9 V (average over the measuring part)

Exits non-zero with the cause, printing no figure, when a simulation fails or a measure is missing.
"""
import os
import subprocess
import sys
import time

VCTLS = (0.5, 0.9, 1.3)
CODES = list(range(64))
HALVES = (list(range(0, 32)), list(range(32, 64)))
T_EN = 0.5e-9          # en rises
T_FIRST = 1.5e-9       # first code window starts
TMAX = 14e-12          # maximum time step (45 a cycle at 1.6 GHz)
N_MEAS = 5             # least full cycles measured a code
T_SETTLE0 = 8e-9       # extra settling before the first code of a run
C_LOAD = "15f"         # lq_duty + lq_pre16 inputs and wiring at osc
IB_RING = 40e-6        # nominal ib_ring, for the ideal-source fallback and the bias share in power


def period_guess(code):
    """Slow-side guess of the period at a code (ss-like: 0.7 of the tt design line), seconds."""
    f = 0.7 * (450e6 + 18e6 * code)
    return 1.0 / f


def windows(codes):
    """(code, t_start, t_meas, t_end) for each code: settle 0.6 ns + 1 cycle (the first code 8 ns more,
    for the starver gates to settle after start-up), then N_MEAS+2 cycles."""
    out = []
    t = T_FIRST
    for c in codes:
        tp = period_guess(c)
        t_meas = t + 0.6e-9 + tp + (T_SETTLE0 if c == codes[0] else 0.0)
        t_end = t_meas + (N_MEAS + 2) * tp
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


def deck(inc, vdd, win, has_bias, tag):
    t_stop = win[-1][3]
    lines = [f"* lepus-quad ring bench, codes {win[0][0]}-{win[-1][0]} ({tag})"]
    lines += [f".include {p}" for p in inc]
    lines += [f"Vdd vdd 0 {vdd}", f"Vddr vddr 0 {vdd}"]
    if has_bias:
        lines += ["xbias vdd 0 vdd ib_cp ib ib_duty ib_cmp vpark 0 0 lq_bias",
                  "Vcp ib_cp 0 0.7", "Vdu ib_duty 0 0.7", "Vcm ib_cmp 0 0.7"]
    else:
        lines += [f"Iib vdd ib {IB_RING}"]
    lines += [f"Ven en 0 PWL(0 0 {T_EN:.3e} 0 {T_EN + 20e-12:.3e} {vdd})",
              f"Vctl vctl 0 {VCTLS[0]}"]
    for b in range(6):
        lines.append(f"Vb{b} b{b} 0 {pwl_bit(win, b, vdd)}")
    lines += ["xring vddr 0 en vctl ib b0 b1 b2 b3 b4 b5 osc lq_ring", f"Cload osc 0 {C_LOAD}",
              ".options method=trap", ".control"]
    for k, v in enumerate(VCTLS):
        lines += [f"alter Vctl dc = {v}", f"tran 2p {t_stop:.6e} 0 {TMAX:.3e}",
                  f"wrdata {tag}_v{k}.dat v(osc) i(Vddr)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_dat(path):
    t, v, i = [], [], []
    with open(path) as fh:
        for line in fh:
            p = line.split()
            if len(p) < 4:
                continue
            try:
                t.append(float(p[0])); v.append(float(p[1])); i.append(float(p[3]))
            except ValueError:
                continue
    return t, v, i


def crossings(t, v, th, lo, hi):
    """Rising and falling crossing times of th in [lo, hi], linear interpolation."""
    rise, fall = [], []
    for k in range(1, len(t)):
        if t[k] < lo:
            continue
        if t[k - 1] > hi:
            break
        a, b = v[k - 1] - th, v[k] - th
        if a < 0 <= b or a >= 0 > b:
            tc = t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a) if b != a else t[k]
            if lo <= tc <= hi:
                (rise if a < 0 else fall).append(tc)
    return rise, fall


def measure(t, v, i, win, vdd, what):
    res = {}
    th = vdd / 2
    for (c, _, t_meas, t_end) in win:
        rise, fall = crossings(t, v, th, t_meas, t_end)
        if len(rise) < N_MEAS + 1:
            raise RuntimeError(f"{what}: code {c}: only {len(rise)} rising edges of osc in its window")
        r0, r1 = rise[0], rise[-1]
        n = len(rise) - 1
        per = (r1 - r0) / n
        highs = []
        for r in rise[:-1]:
            nxt = [f for f in fall if f > r]
            if nxt:
                highs.append(nxt[0] - r)
        if len(highs) < N_MEAS:
            raise RuntimeError(f"{what}: code {c}: falling edges of osc missing")
        duty = 100.0 * (sum(highs) / len(highs)) / per
        # average ring supply current between r0 and r1 (trapezoidal)
        q = 0.0
        for k in range(1, len(t)):
            if t[k] <= r0 or t[k - 1] >= r1:
                continue
            ta, tb = max(t[k - 1], r0), min(t[k], r1)
            q += 0.5 * (i[k - 1] + i[k]) * (tb - ta)
        res[c] = (1.0 / per, duty, -q / (r1 - r0))
    return res


def main():
    t_start = time.time()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and folder and vdd):
        sys.exit("ring: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD must be set "
                 "(run it through signoff)")
    vdd = float(vdd)
    for p in (header, netlist):
        if not os.path.exists(p):
            sys.exit(f"ring: {p} is missing")
    os.makedirs(folder, exist_ok=True)
    with open(netlist) as fh:
        net = fh.read().lower()
    if ".subckt lq_ring" not in net:
        sys.exit("ring: the netlist holds no lq_ring")
    has_bias = ".subckt lq_bias" in net
    if not has_bias:
        print("ring: no lq_bias in the netlist, ib from an ideal 40 uA source")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    inc = [header, netlist]
    procs = []
    wins = []
    for h, codes in enumerate(HALVES):
        tag = f"half{h}"
        win = windows(codes)
        wins.append((tag, win))
        for k in range(len(VCTLS)):
            p = os.path.join(folder, f"{tag}_v{k}.dat")
            if os.path.exists(p):
                os.remove(p)
        with open(os.path.join(folder, f"{tag}.sp"), "w") as fh:
            fh.write(deck(inc, vdd, win, has_bias, tag))
        log = open(os.path.join(folder, f"{tag}.log"), "w")
        procs.append((tag, subprocess.Popen(["ngspice", "-b", f"{tag}.sp"], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT), log))
    for tag, p, log in procs:
        rc = p.wait()
        log.close()
        text = open(os.path.join(folder, f"{tag}.log")).read()
        if rc != 0:
            sys.exit(f"ring: ngspice failed on {tag}.sp (exit {rc}); see {tag}.log")
        for bad in ("Error", "error:", "singular", "Timestep too small", "aborted"):
            if bad in text:
                sys.exit(f"ring: '{bad}' in {tag}.log")
    f = {v: {} for v in VCTLS}
    duty = {v: {} for v in VCTLS}
    iring = {v: {} for v in VCTLS}
    try:
        for tag, win in wins:
            for k, v in enumerate(VCTLS):
                p = os.path.join(folder, f"{tag}_v{k}.dat")
                if not os.path.exists(p):
                    raise RuntimeError(f"{tag}: no waveform at vctl {v} V")
                t, vo, io = read_dat(p)
                if not t or t[-1] < 0.999 * win[-1][3]:
                    raise RuntimeError(f"{tag}: transient at vctl {v} V stopped early")
                for c, (fc, dc, ic) in measure(t, vo, io, win, vdd, f"{tag} vctl {v}").items():
                    f[v][c] = fc / 1e6
                    duty[v][c] = dc
                    iring[v][c] = ic
    except RuntimeError as e:
        sys.exit(f"ring: {e}")
    lo, mid, hi = VCTLS
    for v in VCTLS:
        if sorted(f[v]) != CODES:
            sys.exit(f"ring: codes missing at vctl {v} V")
    with open(os.path.join(folder, "ring_table.csv"), "w") as fh:
        fh.write("code,f_0p5_mhz,f_0p9_mhz,f_1p3_mhz,duty_0p5_pct,duty_0p9_pct,duty_1p3_pct,"
                 "iring_0p9_ua\n")
        for c in CODES:
            fh.write(f"{c},{f[lo][c]:.3f},{f[mid][c]:.3f},{f[hi][c]:.3f},{duty[lo][c]:.3f},"
                     f"{duty[mid][c]:.3f},{duty[hi][c]:.3f},{iring[mid][c] * 1e6:.2f}\n")
    steps = [f[mid][c + 1] - f[mid][c] for c in CODES[:-1]]
    if min(steps) <= 0:
        c = steps.index(min(steps))
        print(f"ring: f(0.9 V) does not rise from code {c} to {c + 1}")
    overlap = min((f[hi][c] - f[lo][c + 1]) / (f[mid][c + 1] - f[mid][c])
                  if f[mid][c + 1] != f[mid][c] else -99.0 for c in CODES[:-1])
    kap = [100.0 * (f[hi][c] - f[lo][c]) / (hi - lo) / f[mid][c] for c in CODES]
    derr = max(abs(duty[v][c] - 50.0) for v in VCTLS for c in CODES)
    pc = min(CODES, key=lambda c: abs(f[mid][c] - 1200.0))
    pw = (iring[mid][pc] + IB_RING) * vdd * 1e3
    figs = [
        ("f_low_mhz", min(f[lo].values())),
        ("f_high_mhz", max(f[hi].values())),
        ("overlap_steps", overlap),
        ("step_ratio", max(steps) / min(steps) if min(steps) > 0 else 99.0),  # 99: not monotonic
        ("step_min_mhz", min(steps)),
        ("step_max_mhz", max(steps)),
        ("duty_err_pct", derr),
        ("kappa_min_pct_v", min(kap)),
        ("kappa_max_pct_v", max(kap)),
        ("f0_park_mhz", f[mid][0]),
        ("f63_park_mhz", f[mid][63]),
        ("power_mw", pw),
        ("power_code", pc),
        ("sim_min", (time.time() - t_start) / 60.0),
    ]
    for name, val in figs:
        print(f"{name} = {val:.4g}")


if __name__ == "__main__":
    main()
