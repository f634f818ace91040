# -----------------------------------------------------------------------------
# blockchar.py  pump, filter and delay tables for the model
# -----------------------------------------------------------------------------
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchenv  # noqa: E402

FREF       = 50e6
TREF       = 1.0 / FREF
VCTL_TABLE = [round(0.5 + 0.1 * k, 1) for k in range(9)]
TRIMS      = range(16)
DC_HOLD    = 80e-9          # a state of the pump table's stair, read 2 ns before its end (within 0.1 uA of dc)
Q_VCTL     = [0.5, 0.9, 1.3]
Q_TRIM     = 8
Q_OFFSETS  = [-2000, -500, -200, -100, -50, -20, 0, 20, 50, 100, 200, 500, 2000]   # ps, fb - ref at the flops
Q_TOL      = 2e-12          # a realised offset further than this from its nominal fails
Q_STEP     = "20p"          # with reltol 1e-4: within 0.1 fC of 5 ps steps (scratch run, tt)
RAMP_V     = (0.85, 0.95)   # control ramp for the capacitance at vctl
RING_CODE  = 32
DELAY_N    = [6, 12]
T_EN       = 1e-6           # en after the supply
T_BIAS     = 3e-6           # ring_en after en: lq_seq's T_BIAS, 150 reference cycles
START_SPAN = 2.5e-6         # ring start run after ring_en
START_STEP = 0.1e-6         # window of the start curve
START_REF  = 0.64e-6        # settled window at the run's end: one search count
START_FLAT = 0.005          # every window within the settled one keeps within this of it


class CharError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# ngspice and files
# -----------------------------------------------------------------------------
def ngspice(folder, name, text, outputs):
    """Writes the deck, runs it in folder, returns the log; raises on any failure or on an output
    file that the run did not write."""
    benchenv.spiceinit(folder)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    log_path = path.rsplit(".", 1)[0] + ".log"
    try:
        code = benchenv.ngspice(folder, name, log_path)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    with open(log_path) as log:
        text = log.read()
    bad = benchenv.log_faults(text)
    if code != 0 or bad:
        raise CharError(f"ngspice failed on {path} (exit {code}): {' | '.join(bad[:3])}")
    missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
    if missing:
        raise CharError(f"{path} wrote no {', '.join(missing)}")
    return text


def read_data(path, columns, rows=None):
    """wrdata output: (x, value) pairs a vector; returns x and the values."""
    if not os.path.exists(path):
        raise CharError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise CharError(f"{path}: unreadable ({err})") from None
    if data.shape[1] != 2 * columns or (rows is not None and data.shape[0] != rows) \
            or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise CharError(f"{path}: {data.shape} is not {rows or 'some'} rows of {2 * columns} numbers")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def includes(env):
    return f".include {env.header}\n.include {env.netlist}\n"


# -----------------------------------------------------------------------------
# Waveform measures
# -----------------------------------------------------------------------------
def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    step = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    k = np.nonzero(step)[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def integral(t, y, start, stop):
    """Trapezoidal integral of y from start to stop, the ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise CharError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    yy = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def last_before(edges, when):
    """The latest edge at or before when."""
    earlier = np.asarray(edges)[np.asarray(edges) <= when]
    if len(earlier) == 0:
        raise CharError(f"no edge before {when:.4g} s")
    return float(earlier[-1])


def nearest(edges, when, span):
    """The edge nearest when, within span."""
    edges = np.asarray(edges)
    if len(edges) == 0:
        raise CharError(f"no edge near {when:.4g} s")
    k = int(np.argmin(np.abs(edges - when)))
    if abs(edges[k] - when) > span:
        raise CharError(f"no edge within {span:.3g} s of {when:.4g} s")
    return float(edges[k])


def cycle_charges(t, i_out, refs, fbs, ref_times, offsets, level):
    """Net charge and realised fb - ref at the flops for each reference edge.

    The window of cycle k runs from 4 ns before its reference edge at the pin to 16 ns after."""
    rows = []
    up_edges = crossings(t, refs, level)
    fb_edges = crossings(t, fbs, level)
    for t_ref, nominal in zip(ref_times, offsets):
        charge = integral(t, i_out, t_ref - 4e-9, t_ref + 16e-9)
        t_refs = nearest(up_edges, t_ref, 1e-9)
        t_fbs = nearest(fb_edges, t_ref + nominal, 1e-9)
        rows.append((nominal, t_fbs - t_refs, charge))
    return rows


def pulse_widths(t, v, level, after):
    """Widths of the whole high pulses that start after a time."""
    rises = crossings(t, v, level)
    falls = crossings(t, v, level, rising=False)
    widths = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later):
            widths.append(float(later[0] - rise))
    if not widths:
        raise CharError(f"no whole pulse after {after:.3g} s")
    return widths


def reset_delay(t, up, dn, level, after):
    """The shortest whole up or dn pulse: the later flop's pulse lasts the reset delay, whatever
    the offset."""
    return min(min(pulse_widths(t, up, level, after)), min(pulse_widths(t, dn, level, after)))


def ramp_capacitance(t, i_in, t0, t1, t2, dv):
    """Capacitance from the charge of a ramp over dv from t0 to t1, less the current held
    over the same length after it (t1 to t2)."""
    if not (t1 - t0) > 0 or abs((t2 - t1) - (t1 - t0)) > 1e-12:
        raise CharError("the hold after the ramp must be as long as the ramp")
    return (integral(t, i_in, t0, t1) - integral(t, i_in, t1, t2)) / dv


def stage_delays(edges, t_end):
    """Stage delays along the feedback chain, from the last fbs edge before t_end back to the
    oscillator edge that started it: each stage's input edge is its latest one before its output.

    edges: (name, edge times) from the oscillator to fbs, in chain order."""
    names = [name for name, _ in edges]
    times = [last_before(edges[-1][1], t_end)]
    for _, earlier in reversed(edges[:-1]):
        times.insert(0, last_before(earlier, times[0]))
    return {f"{names[k]}_to_{names[k + 1]}": times[k + 1] - times[k]
            for k in range(len(names) - 1)}, times[-1] - times[0]


def chord_gain(offsets, charges, span):
    """Slope of charge against offset over |offset| <= span (least squares)."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    near = np.abs(offsets) <= span
    if (offsets[near] > 0).sum() < 1 or (offsets[near] < 0).sum() < 1:
        raise CharError("a gain needs offsets of both signs within its span")
    return float(np.polyfit(offsets[near], charges[near], 1)[0])


# -----------------------------------------------------------------------------
# Pump: currents and charge of short pulses
# -----------------------------------------------------------------------------
def trim_lines(vdd, itrim):
    return "\n".join(f"Vt{b} t{b} 0 {vdd * ((itrim >> b) & 1):g}" for b in range(4))


def stair(levels, hold, ramp=1e-9):
    """PWL through the levels in turn, each held for `hold` after a `ramp`."""
    points, t = [f"0 {levels[0]:g}"], 0.0
    for k, level in enumerate(levels):
        if k:
            points.append(f"{t + ramp:.6e} {level:g}")
        t += hold
        points.append(f"{t:.6e} {level:g}")
    return "PWL(" + " ".join(points) + ")"


def dc_states():
    """(itrim, vctl) of each state of the pump table's stair: trim outer, vctl up and down in turn,
    so that no step moves vctl by more than one table step (the buffer slews a large one slowly)."""
    return [(itrim, vctl) for itrim in TRIMS
            for vctl in (VCTL_TABLE if itrim % 2 == 0 else VCTL_TABLE[::-1])]


def pump_dc_deck(env):
    states = dc_states()
    trims = "\n".join(f"Vt{b} t{b} 0 {stair([env.vdd * ((k >> b) & 1) for k, _ in states], DC_HOLD)}"
                      for b in range(4))
    return f"""lepus-quad pump table
{includes(env)}
Vdd  vdd 0 {env.vdd}
XBU  vdd 0 vdd ibu ibru ibdu vpku 0 0 lq_bias
XBD  vdd 0 vdd ibd ibrd ibdd vpkd 0 0 lq_bias
XU   vdd 0 vdd 0   0 vdd ibu t0 t1 t2 t3 0 vpku vcu vcu lq_cp
XD   vdd 0 0   vdd vdd 0 ibd t0 t1 t2 t3 0 vpkd vcd vcd lq_cp
Vru  ibru 0 0.7
Vdu  ibdu 0 0.7
Vrd  ibrd 0 0.7
Vdd2 ibdd 0 0.7
Vc   vc   0 {stair([v for _, v in states], DC_HOLD)}
Vmu  vcu  vc 0
Vmd  vcd  vc 0
{trims}
.control
tran 1n {len(states) * DC_HOLD:.6e} 0 2n
wrdata pump_dc.txt i(Vmu) i(Vmd)
quit 0
.endc
.end
"""


def offset_schedule(ref_delay, fb_delay):
    """Reference edges at the pin, one a cycle, and fb edges placed so that fb - ref at the flops
    is each nominal offset in turn; a lead-in cycle at the first offset is not kept. The offsets
    rise from one cycle to the next, so each cycle's window takes in a tail much like its own."""
    first = 10e-9
    offsets = [Q_OFFSETS[0]] + Q_OFFSETS
    refs = [first + k * TREF for k in range(len(offsets))]
    fbs = [t + offset * 1e-12 + ref_delay - fb_delay for t, offset in zip(refs, offsets)]
    return refs[1:], fbs


def fb_pwl(vdd, fb_edges, ramp=60e-12, high=9.94e-9):
    """fb from lq_ndiv's 60 ps ramps: each edge's 50 % point at the given time."""
    points = ["0 0"]
    for t in fb_edges:
        points += [f"{t - ramp / 2:.6e} 0", f"{t + ramp / 2:.6e} {vdd:g}",
                   f"{t + ramp / 2 + high:.6e} {vdd:g}", f"{t + 1.5 * ramp + high:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def ref_source(vdd, first=10e-9):
    """50 MHz from a 50 ohm source, 300 ps 10-90 % edges (a 375 ps ramp), 50 % at first + k T."""
    ramp = 375e-12
    return f"PULSE(0 {vdd:g} {first - ramp / 2:.6e} {ramp:g} {ramp:g} {TREF / 2 - ramp:.6e} {TREF:.6e})"


def pfd_delay_deck(env):
    return f"""lepus-quad PFD input delays
{includes(env)}
Vdd  vdd 0 {env.vdd}
Vrs  rs  0 PWL(0 0 1n 0 1.1n {env.vdd})
Vsrc refsrc 0 {ref_source(env.vdd)}
Rref refsrc ref 50
Vfb  fb 0 {fb_pwl(env.vdd, [10e-9, 10e-9 + TREF])}
XP   vdd 0 rs ref fb up upb dn dnb wide lq_pfd
Cw   wide 0 2f
.control
tran 1p 40n 0 5p
wrdata pfd_delay.txt v(ref) v(fb) v(xp.refs) v(xp.fbs)
quit 0
.endc
.end
"""


def pfd_input_delays(env, folder):
    """Reference pin to refs and fb pin to fbs, rising, on the second reference edge."""
    ngspice(folder, "pfd_delay.sp", pfd_delay_deck(env), ["pfd_delay.txt"])
    t, (ref, fb, refs, fbs) = read_data(os.path.join(folder, "pfd_delay.txt"), 4)
    level = env.vdd / 2
    t_ref = nearest(crossings(t, ref, level), 10e-9 + TREF, 0.5e-9)
    t_fb = nearest(crossings(t, fb, level), 10e-9 + TREF, 0.5e-9)
    ref_delay = nearest(crossings(t, refs, level), t_ref, 1e-9) - t_ref
    fb_delay = nearest(crossings(t, fbs, level), t_fb, 1e-9) - t_fb
    return ref_delay, fb_delay


def pump_charge_deck(env, fb_edges):
    t_stop = 10e-9 + (len(Q_OFFSETS) + 1) * TREF
    runs = "\n".join(f"alter Vq dc = {v}\ntran 1p {t_stop:.6e} 0 {Q_STEP}\n"
                      f"wrdata pump_charge_{k}.txt i(Vq) v(xp.refs) v(xp.fbs)"
                      for k, v in enumerate(Q_VCTL))
    return f"""lepus-quad pump charge
{includes(env)}
.options reltol=1e-4
Vdd  vdd 0 {env.vdd}
Vrs  rs  0 PWL(0 0 1n 0 1.1n {env.vdd})
Vsrc refsrc 0 {ref_source(env.vdd)}
Rref refsrc ref 50
Vfb  fb 0 {fb_pwl(env.vdd, fb_edges)}
{trim_lines(env.vdd, Q_TRIM)}
XB   vdd 0 vdd ibcp ibr ibd vpk 0 0 lq_bias
Vr   ibr 0 0.7
Vd   ibd 0 0.7
XP   vdd 0 rs ref fb up upb dn dnb wide lq_pfd
Cw   wide 0 2f
XC   vdd 0 up upb dn dnb ibcp t0 t1 t2 t3 0 vpk vq vq lq_cp
Vq   vq 0 {Q_VCTL[0]}
.control
{runs}
quit 0
.endc
.end
"""


def pump(env, folder):
    """pump_table.csv and pump_charge.csv at this corner; returns the printed figures."""
    os.makedirs(folder, exist_ok=True)

    # currents over vctl and itrim, each pump on its own lq_bias, one state after another
    ngspice(folder, "pump_dc.sp", pump_dc_deck(env), ["pump_dc.txt"])
    t, (i_up, i_dn) = read_data(os.path.join(folder, "pump_dc.txt"), 2)
    table = {}
    for k, state in enumerate(dc_states()):
        when = (k + 1) * DC_HOLD - 2e-9
        table[state] = (1e6 * float(np.interp(when, t, i_up)), -1e6 * float(np.interp(when, t, i_dn)))
    write_csv(os.path.join(folder, "pump_table.csv"), ("vctl_v", "itrim", "i_up_ua", "i_dn_ua"),
              [(f"{vctl:.2f}", itrim, f"{up:.4f}", f"{dn:.4f}")
               for (itrim, vctl), (up, dn) in sorted(table.items())])

    # charge a reference cycle from lq_pfd and lq_cp, fb placed for each offset at the flops
    ref_delay, fb_delay = pfd_input_delays(env, folder)
    ref_times, fb_edges = offset_schedule(ref_delay, fb_delay)
    ngspice(folder, "pump_charge.sp", pump_charge_deck(env, fb_edges),
            [f"pump_charge_{k}.txt" for k in range(len(Q_VCTL))])
    rows, gains = [], {}
    for k, vctl in enumerate(Q_VCTL):
        t, (i_out, refs, fbs) = read_data(os.path.join(folder, f"pump_charge_{k}.txt"), 3)
        cycles = cycle_charges(t, i_out, refs, fbs, ref_times, [o * 1e-12 for o in Q_OFFSETS],
                               env.vdd / 2)
        for nominal, realised, charge in cycles:
            if abs(realised - nominal) > Q_TOL:
                raise CharError(f"vctl {vctl}: offset {1e12 * realised:.2f} ps at the flops where "
                                f"{1e12 * nominal:.0f} ps was placed")
            rows.append((Q_TRIM, vctl, round(nominal * 1e12), charge * 1e15))
        up, dn = table[(Q_TRIM, vctl)]
        gains[vctl] = chord_gain([c[0] for c in cycles], [c[2] for c in cycles], 200e-12) \
            / (0.5e-6 * (up + dn))
    write_csv(os.path.join(folder, "pump_charge.csv"), ("itrim", "vctl_v", "phase_err_ps", "charge_fc"),
              [(a, f"{b:.2f}", c, f"{d:.5f}") for a, b, c, d in sorted(rows)])

    # the short-pulse gain over +-200 ps against the DC current
    up9, dn9 = table[(8, 0.9)]
    return {
        "icp_up_ua": up9,
        "icp_dn_ua": dn9,
        "icp_min_ua": min(table[(0, 0.9)]),
        "icp_max_ua": max(table[(15, 0.9)]),
        "pulse_gain_ratio_min": min(gains.values()),
        "pulse_gain_ratio_max": max(gains.values()),
        "zero_charge_fc": next(r[3] for r in rows if r[1] == 0.9 and r[2] == 0),
        "ref_in_delay_ps": 1e12 * ref_delay,
        "fb_in_delay_ps": 1e12 * fb_delay,
    }


# -----------------------------------------------------------------------------
# Filter: R, C1 and the whole capacitance at vctl
# -----------------------------------------------------------------------------
def lpf_ac_deck(env):
    return f"""lepus-quad filter R and C1
{includes(env)}
XF  a b 0 lq_lpf
Va  a 0 dc 0.9 ac 0
Vb  b 0 dc 0.9 ac 1
.control
ac lin 1 1k 1k
let r_ohm = 1/real(i(Va))
let c1_f = imag(-i(Vb) - i(Va))/(2*pi*1e3)
print r_ohm c1_f > lpf_ac.txt
quit 0
.endc
.end
"""


def lpf_ramp_deck(env, t_ramp=40e-9, t_hold=20e-9):
    v0, v1 = RAMP_V
    bits = " ".join("vdd" if (RING_CODE >> b) & 1 else "0" for b in range(6))
    t0, t1, t2 = t_hold, t_hold + t_ramp, t_hold + 2 * t_ramp
    ramp = f"PWL(0 {v0} {t0:.4e} {v0} {t1:.4e} {v1} {t2:.4e} {v1})"
    return f"""lepus-quad capacitance at vctl
{includes(env)}
Vdd  vdd 0 {env.vdd}
XB   vdd 0 vdd ibcp ibring ibduty vpk 0 0 lq_bias
Vd   ibduty 0 0.7
XC   vdd 0 0 vdd 0 vdd ibcp 0 0 0 vdd 0 vpk vctl vc1 lq_cp
XF   vctl vc1 0 lq_lpf
Ven  en  0 PWL(0 0 1n 0 1.05n {env.vdd})
XR   vdd 0 en vctl ibring {bits} osc lq_ring
Co   osc 0 5f
Vctl vctl 0 {ramp}
Vc1  vc1  0 {ramp}
.control
tran 1p {t2:.4e} 0 10p
wrdata lpf_ramp.txt i(Vctl) v(osc)
quit 0
.endc
.end
""", (t0, t1, t2)


def read_print(path, names):
    """Values of `print a b > file` lines (name = value)."""
    if not os.path.exists(path):
        raise CharError(f"{path} was not written")
    found = {}
    with open(path) as handle:
        lines = handle.readlines()
    for line in lines:
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in names:
            try:
                found[parts[0]] = float(parts[1])
            except ValueError:
                raise CharError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"{path}: {', '.join(missing)} missing")
    return found


def lpf(env, folder):
    """lpf.csv at this corner: R, C1 and C2, the whole capacitance at vctl with the pump (idle)
    and the ring (running, code 32) attached; returns the printed figures."""
    os.makedirs(folder, exist_ok=True)
    ngspice(folder, "lpf_ac.sp", lpf_ac_deck(env), ["lpf_ac.txt"])
    values = read_print(os.path.join(folder, "lpf_ac.txt"), ("r_ohm", "c1_f"))
    deck, (t0, t1, t2) = lpf_ramp_deck(env)
    ngspice(folder, "lpf_ramp.sp", deck, ["lpf_ramp.txt"])
    t, (i_vctl, osc) = read_data(os.path.join(folder, "lpf_ramp.txt"), 2)
    if len(crossings(t, osc, env.vdd / 2)) < 20:
        raise CharError("the ring did not run during the capacitance ramp")
    c2 = ramp_capacitance(t, -i_vctl, t0, t1, t2, RAMP_V[1] - RAMP_V[0])
    r, c1 = values["r_ohm"], values["c1_f"]
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise CharError(f"filter values not positive: R {r}, C1 {c1}, C2 {c2}")
    write_csv(os.path.join(folder, "lpf.csv"), ("r_ohm", "c1_f", "c2_f"),
              [(f"{r:.2f}", f"{c1:.5e}", f"{c2:.5e}")])
    return {"r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12,
            "zero_us": r * c1 * 1e6}


# -----------------------------------------------------------------------------
# Delays: ring edge to fb at the PFD's flops, reference pin to refs
# -----------------------------------------------------------------------------
def delay_copy(n, vdd):
    """One chain: ring-shaped clock at 2 N fref, lq_duty, lq_div2 with its buffers, lq_ndiv at N,
    lq_pfd; lq_bias feeds lq_duty."""
    period = 1.0 / (2 * n * FREF)
    t6 = "vdd" if 2 * n * FREF < 900e6 else "0"
    bits = " ".join(("vdd" if (n >> b) & 1 else "0") for b in range(4))
    return f"""* N = {n}
XB{n}  vdd 0 vdd ibcp{n} ibr{n} ibd{n} vpk{n} 0 0 lq_bias
Vc{n}  ibcp{n} 0 0.7
Vr{n}  ibr{n}  0 0.7
Vo{n}  osc{n} 0 PULSE(0 {vdd:g} 0.5n 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})
XD{n}  vdd 0 osc{n} ibd{n} 0 0 0 0 0 vdd {t6} ck{n} ckb{n} lq_duty
XV{n}  vdd 0 ck{n} ckb{n} rs i{n} ib{n} q{n} qb{n} itap{n} lq_div2
XOI{n} vdd 0 i{n}  yi{n}  lq_obuf
XOB{n} vdd 0 ib{n} yib{n} lq_obuf
XOQ{n} vdd 0 q{n}  yq{n}  lq_obuf
XOR{n} vdd 0 qb{n} yqb{n} lq_obuf
Cyi{n}  yi{n}  0 250f
Cyib{n} yib{n} 0 250f
Cyq{n}  yq{n}  0 250f
Cyqb{n} yqb{n} 0 250f
XN{n}  vdd 0 itap{n} {bits} rs fb{n} lq_ndiv
Rr{n}  refsrc ref{n} 50
XP{n}  vdd 0 rs ref{n} fb{n} up{n} upb{n} dn{n} dnb{n} wide{n} lq_pfd
Cw{n}  wide{n} 0 2f
Cu{n}  up{n}  0 10f
Cub{n} upb{n} 0 10f
Cd{n}  dn{n}  0 10f
Cdb{n} dnb{n} 0 10f
"""


def delays_deck(env, t_stop):
    probes = " ".join(f"v(osc{n}) v(ck{n}) v(i{n}) v(itap{n}) v(fb{n}) v(xp{n}.fbs) "
                      f"v(up{n}) v(dn{n}) v(ref{n}) v(xp{n}.refs)" for n in DELAY_N)
    return f"""lepus-quad feedback and reference delays
{includes(env)}
.options reltol=1e-4
Vdd  vdd 0 {env.vdd}
Vrs  rs  0 PWL(0 0 2n 0 2.05n {env.vdd})
Vsrc refsrc 0 {ref_source(env.vdd)}
{chr(10).join(delay_copy(n, env.vdd) for n in DELAY_N)}
.control
tran 1p {t_stop:.4e} 0 {Q_STEP}
wrdata delays.txt {probes}
quit 0
.endc
.end
"""


def delays(env, folder):
    """delays.csv at this corner; returns the printed figures."""
    os.makedirs(folder, exist_ok=True)
    t_stop = 25e-9                      # the first fb edge after release comes near 21 ns
    ngspice(folder, "delays.sp", delays_deck(env, t_stop), ["delays.txt"])
    t, waves = read_data(os.path.join(folder, "delays.txt"), 10 * len(DELAY_N))
    level = env.vdd / 2
    rows, figures = [], {}
    for m, n in enumerate(DELAY_N):
        osc, ck, i, itap, fb, fbs, up, dn, ref, refs = waves[10 * m: 10 * m + 10]
        chain = [("osc", crossings(t, osc, level)), ("ck", crossings(t, ck, level)),
                 ("i", crossings(t, i, level, rising=False)), ("itap", crossings(t, itap, level)),
                 ("fb", crossings(t, fb, level)), ("fbs", crossings(t, fbs, level))]
        if len(chain[-1][1]) < 1:
            raise CharError(f"N = {n}: no feedback edge reached the flops")
        parts, total = stage_delays(chain, t[-1])
        # a duty adjuster slower than a ring period would pair ck with the wrong osc edge: the
        # first ck edge, from the first osc edge, counts the whole periods in between
        period = 1.0 / (2 * n * FREF)
        if chain[1][1][0] <= chain[0][1][0]:
            raise CharError(f"N = {n}: ck rose before the first osc edge")
        whole = round((chain[1][1][0] - chain[0][1][0] - parts["osc_to_ck"]) / period)
        parts["osc_to_ck"] += whole * period
        total += whole * period
        if abs(total - sum(parts.values())) > 1e-15 or min(parts.values()) <= 0:
            raise CharError(f"N = {n}: stage delays {parts} do not add up")
        rows.append((f"fb_n{n}", total))
        figures[f"fb_n{n}_ps"] = 1e12 * total
        for name, value in parts.items():
            figures[f"n{n}_{name}_ps"] = 1e12 * value
        if m == 0:
            t_ref = last_before(crossings(t, ref, level), t[-1] - 2e-9)
            rows.append(("ref_refs", nearest(crossings(t, refs, level), t_ref, 1e-9) - t_ref))
            figures["ref_refs_ps"] = 1e12 * rows[-1][1]
            reset = reset_delay(t, up, dn, level, 5e-9)
            rows.append(("pfd_reset", reset))
            figures["pfd_reset_ps"] = 1e12 * reset
    write_csv(os.path.join(folder, "delays.csv"), ("name", "seconds"),
              [(name, f"{value:.6e}") for name, value in rows])
    return figures


# -----------------------------------------------------------------------------
# Ring start: frequency after ring_en over its settled frequency
# -----------------------------------------------------------------------------
def window_frequencies(edges, starts, width):
    """Mean frequency over each window [start, start + width): ring cycles counted by the rising
    edges, linear between them, so a window may hold less than one cycle."""
    edges = np.asarray(edges, float)
    starts = np.asarray(starts, float)
    if len(edges) < 2:
        raise CharError("fewer than two ring edges")
    # the run ends within a cycle of its last edge: one more edge at the last period
    edges = np.append(edges, 2 * edges[-1] - edges[-2])
    if np.max(starts) + width > edges[-1] + 1e-15:
        raise CharError(f"the ring's last edge at {edges[-2]:.4g} s comes before a window ends")
    cycles = np.interp(np.concatenate([starts, starts + width]), edges, np.arange(len(edges)))
    return (cycles[len(starts):] - cycles[:len(starts)]) / width


def start_curve(edges, t_on, span=START_SPAN, step=START_STEP, reference=START_REF):
    """(time since ring_en at each window's centre, frequency over the last `reference` of the
    run); the last window ends the run."""
    starts = t_on + np.arange(0.0, span - step / 2, step)
    ratio = window_frequencies(edges, starts, step) / \
        window_frequencies(edges, [t_on + span - reference], reference)[0]
    late = ratio[starts >= t_on + span - reference - 1e-15]
    if np.max(np.abs(late - 1)) > START_FLAT:
        raise CharError(f"the ring is still moving at the run's end: {100 * (late[0] - 1):+.2f} % "
                        f"to {100 * (late[-1] - 1):+.2f} % over its last {reference * 1e6:.2f} us")
    return starts - t_on + step / 2, ratio


def ring_start_deck(env):
    bits = " ".join("vdd" if (RING_CODE >> b) & 1 else "0" for b in range(6))
    t_ring = T_EN + T_BIAS
    return f"""lepus-quad ring start
{includes(env)}
Vdd  vdd 0 PWL(0 0 1n {env.vdd})
Ven  en  0 PWL(0 0 {T_EN:.4e} 0 {T_EN + 1e-9:.4e} {env.vdd})
Vre  ren 0 PWL(0 0 {t_ring:.4e} 0 {t_ring + 1e-9:.4e} {env.vdd})
XB   vdd 0 en ibcp ibring ibduty vpk 0 0 lq_bias
XC   vdd 0 0 vdd 0 vdd ibcp 0 0 0 vdd vdd vpk vctl vc1 lq_cp
XF   vctl vc1 0 lq_lpf
XR   vdd 0 ren vctl ibring {bits} osc lq_ring
XD   vdd 0 osc ibduty 0 0 0 0 0 vdd 0 ck ckb lq_duty
XP   vdd 0 vdd osc p0 p1 p2 p3 lq_pre16
.control
save v(osc)
* steps of up to 1 ns: the 4 us before ring_en are quiet; the ring's edges set the step after it
tran 50p {t_ring + START_SPAN:.4e} 0 1n
wrdata ring_start.txt v(osc)
quit 0
.endc
.end
""", t_ring


def ring_start(env, folder):
    """ring_start.csv at this corner: the ring at code 32, parked, from a power-up in the
    sequencer's order (en, then ring_en T_BIAS later); returns the printed figures."""
    os.makedirs(folder, exist_ok=True)
    deck, t_on = ring_start_deck(env)
    ngspice(folder, "ring_start.sp", deck, ["ring_start.txt"])
    t, (osc,) = read_data(os.path.join(folder, "ring_start.txt"), 1)
    t_mid, ratio = start_curve(crossings(t, osc, env.vdd / 2), t_on)
    write_csv(os.path.join(folder, "ring_start.csv"), ("t_us", "f_ratio"),
              [(f"{x * 1e6:.3f}", f"{r:.6f}") for x, r in zip(t_mid, ratio)])
    first = (t_mid > 0.7e-6) & (t_mid < 1.34e-6)
    return {"first_window_pct": 100 * (float(np.mean(ratio[first])) - 1),
            "lowest_pct": 100 * (float(np.min(ratio)) - 1)}


# -----------------------------------------------------------------------------
# All four in signoff's folder
# -----------------------------------------------------------------------------
def main():
    env = benchenv.read("blockchar")
    figures = {}
    try:
        for name, function in (("pump", pump), ("lpf", lpf), ("delays", delays),
                               ("ring_start", ring_start)):
            figures.update({f"{name}_{k}": v for k, v in function(env, env.folder).items()})
    except CharError as err:
        benchenv.fail("blockchar", str(err))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
