# -----------------------------------------------------------------------------
# spur.py  reference spur on I at 600 MHz
# -----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import benchenv            # noqa: E402
import loopdeck as ld      # noqa: E402

FREF         = ld.FREF
F_RING       = 1.2e9
NRING        = 24          # ring cycles a reference cycle at I = 600 MHz
LOCKS        = (0.5, 0.9, 1.3)
START_OFF    = 5e-3        # vctl and vc1 start this far from lock, towards mid-range
T_RELEASE    = 90.5e-9     # PFD out of reset 0.5 ns after the reference edge at 90 ns
# The fref ripple falls with the loop's phase error, by half each 0.2 us at tt: 20 mV off
# needed 2 us to reach the ripple that 5 mV off reaches by 1.6 us. A dead pump still leaves
# vctl and the feedback phase off (VCTL_TOL, PHASE_TOL).
T_STOP       = 1.6e-6
N_AVG        = 10          # reference periods of the ripple window
VCTL_TOL     = 3e-3        # pulled in: mean vctl this close to the lock control
PHASE_TOL    = 10e-12      # and the feedback phase moving less than this over the window
DRIFT_TOL    = 2e-3        # and vctl's period means moving less than this
JOBS         = benchenv.processes()  # lock points at once, up to three
FB_EDGE_K    = 30          # tanh(30 sin): a 0.2 ns edge; steeper ones stalled a mismatch sample
TMAX         = 32e-12      # Gear-2: half trap's time at 16 ps, the ripple within its spread
UNLOCKED_DBC = 0.0         # a lock point that never pulls in: its carrier is off frequency


def tag(v):
    return f"{v:.1f}".replace(".", "p")


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------
def read_run(path):
    """time, vctl and the feedback advance phn (ns) from one lock point's run."""
    return ld.read_vectors(path, ("v(vctl)", "v(phn)"))


def window(t, v, t_stop, n_avg=N_AVG, points=200):
    """v resampled uniformly over the last n_avg reference periods before t_stop."""
    if t[0] > t_stop - n_avg / FREF or t[-1] < t_stop * (1 - 1e-6):
        raise ld.BenchError(f"the run covers {t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us, not the "
                            f"last {n_avg} periods before {t_stop * 1e6:.3f} us")
    t0 = t_stop - n_avg / FREF
    tu = t0 + np.arange(n_avg * points) * (1.0 / FREF / points)
    return tu, np.interp(tu, t, v)


def ripple(tu, vu):
    """Amplitude of the reference-frequency component over whole periods (a one-bin DFT),
    after the window's straight-line trend: a slow drift would leak into the bin."""
    trend = np.polyval(np.polyfit(tu - tu[0], vu, 1), tu - tu[0])
    return float(2.0 * abs(np.mean((vu - trend) * np.exp(-2j * np.pi * FREF * (tu - tu[0])))))


def spur_dbc(kvco_i_hz_v, vm_v):
    """Narrow-band FM: beta = Kvco_I Vm / fref, sideband beta / 2 against the carrier."""
    beta = kvco_i_hz_v * vm_v / FREF
    if not beta > 0:
        raise ld.BenchError(f"no reference ripple found (beta = {beta:g})")
    return 20.0 * math.log10(beta / 2.0)


def lock_state(t, vctl, phn, v_lock, t_stop, n_avg=N_AVG):
    """Whether the loop pulled in by the window: vctl at its lock control, settled, and the
    feedback phase standing still. Returns (pulled_in, causes, mean vctl, phase offset s)."""
    tu, vu = window(t, vctl, t_stop, n_avg)
    means = vu.reshape(n_avg, -1).mean(axis=1)
    moved = float(np.interp(t_stop, t, phn) - np.interp(tu[0], t, phn)) * 1e-9
    causes = []
    if abs(vu.mean() - v_lock) > VCTL_TOL:
        causes.append(f"vctl {vu.mean():.4f} V against its lock control {v_lock:.3f} V")
    if abs(means[-1] - means[0]) > DRIFT_TOL:
        causes.append(f"vctl still moves {1e3 * (means[-1] - means[0]):.2f} mV over the window")
    if abs(moved) > PHASE_TOL:
        causes.append(f"the feedback phase moves {moved * 1e12:.1f} ps over the window")
    cycles = -float(np.interp(t_stop, t, phn)) * 1e-9 * FREF
    offset = (cycles - round(cycles)) / FREF
    return not causes, causes, float(vu.mean()), offset


def worst(spurs):
    """The highest spur of {lock control: dBc} and its control."""
    if not spurs:
        raise ld.BenchError("no lock point measured")
    v = max(spurs, key=lambda k: spurs[k])
    return spurs[v], v


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck(env, code, coef, v_lock, c_ring, itrim):
    """PFD, pump, filter and bias on transistors; the ring and its divide-by-24 as one phase
    integrator centred so that lock needs v_lock (the band's curve scaled to 1200 MHz there),
    and the ring's input capacitance on vctl. phn is the feedback's advance in ns."""
    vdd = env.vdd
    scale = F_RING / np.polyval(coef, v_lock - 0.9)
    f_expr = ld.horner(coef * scale, "v(vctl)-0.9")
    v_start = v_lock + (START_OFF if v_lock <= 0.9 else -START_OFF)
    phase = f"{FREF:.6e}*(time-10n)+{FREF * 1e-9:.6e}*v(phn)"
    return f"""* lepus-quad spur bench, lock at {v_lock:.2f} V
.include {env.header}
.include {env.netlist}
Vdd vdd 0 {vdd:g}
{ld.ref_pulse(vdd, 10e-9)}
Vrstb rstb 0 PWL(0 0 {T_RELEASE:.6e} 0 {T_RELEASE + 0.1e-9:.6e} {vdd:g})
{ld.pump_lines(vdd, code, itrim, c_ring)}

* ring and divide-by-24
Bph 0 phn I=1e9*(({f_expr})/{NRING * FREF:.6e}-1)
Cph phn 0 1
Rph phn 0 1e12
Bfb fbsrc 0 V={vdd / 2:g}*(1+tanh({FB_EDGE_K}*sin(6.283185307*({phase}))))
* 50 ohm: isolates the steep behavioural source from the PFD's input (time steps at ff)
Rfb fbsrc fb 50

.ic v(vctl)={v_start:.5f} v(vc1)={v_start:.5f} v(phn)=0
* Gear-2, 32 ps steps at most: trap needed 16 ps (at 20 it stalled at the first pump pulse, at
* 50 it rang and read the ripple ten times high)
.options method=gear
* KLU: 14 % less time than Sparse 1.3 on this deck
.options klu
* only what the measure reads: every node over 2 us took about 0.8 GB a run
.save v(vctl) v(phn)
.control
set wr_singlescale
set wr_vecnames
tran 4p {T_STOP:.6e} 0 {TMAX:g}
wrdata spur.dat v(vctl) v(phn)
quit 0
.endc
.end
"""


def run_lock(env, folder, code, coef, v_lock, c_ring, itrim):
    ld.run_ngspice(folder, "spur.sp", deck(env, code, coef, v_lock, c_ring, itrim))
    t, (vctl, phn) = read_run(os.path.join(folder, "spur.dat"))
    ld.check_stop(t[-1], T_STOP)
    pulled, causes, v_mean, offset = lock_state(t, vctl, phn, v_lock, T_STOP)
    scale = F_RING / np.polyval(coef, v_lock - 0.9)
    kvco_i = scale * np.polyval(np.polyder(coef), v_lock - 0.9) / 2.0
    tu, vu = window(t, vctl, T_STOP)
    vm = ripple(tu, vu)
    spur = spur_dbc(kvco_i, vm) if pulled else UNLOCKED_DBC
    return {"pulled": pulled, "causes": causes, "vctl": v_mean, "offset_ps": offset * 1e12,
            "vm_uv": vm * 1e6, "kvco_i_mhz_v": kvco_i / 1e6, "spur": spur}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def ring_band(env):
    """The band nearest 1200 MHz at 0.9 V, its f(vctl) and the itrim its kappa count sets, from
    the ring bench at this corner: one process a code around the ring alone's guess."""
    try:
        import ring as ringbench
    except ImportError as err:
        raise ld.BenchError(f"the ring bench is missing: {err}")
    guess = ld.coarse_code(env.path("coarse"), env.includes(), env.vdd, F_RING)
    codes = ld.park_codes(guess)
    folders = {c: env.path(f"ring_{c}") for c in codes}
    figures = ld.run_parallel(JOBS, [(ringbench.measure, (env, folders[c], [c], False, 1, False))
                                     for c in codes])
    at_mid = {c: float(np.interp(0.9, *ld.band_points(folders[c], c))) for c in codes}
    code = min(codes, key=lambda c: abs(at_mid[c] - F_RING))
    coef = ld.band_curve(folders[code], code)
    try:
        levels = [figures[0][k] for k in ("vpark_lo_v", "vpark_hi_v")]
    except (KeyError, TypeError):
        raise ld.BenchError("the ring bench returned no park levels")
    itrim = ld.search_itrim(F_RING, *(np.polyval(coef, v - 0.9) for v in levels))
    return code, coef, at_mid[code], itrim


def main():
    env = benchenv.read("spur")
    try:
        code, coef, f_mid, itrim = ring_band(env)
        c_ring = ld.ring_input_cap(env.path("cin"), env.includes(), env.vdd, code, LOCKS)
        results = ld.run_parallel(JOBS, [(run_lock, (env, env.path(f"lock_{tag(v)}"), code, coef, v,
                                                     c_ring[v], itrim)) for v in LOCKS])
    except (ld.BenchError, RuntimeError, ValueError, OSError) as err:
        benchenv.fail("spur", str(err))
    spurs = {v: r["spur"] for v, r in zip(LOCKS, results)}
    value, v_worst = worst(spurs)
    print(f"ring gain: band {code} ({f_mid / 1e6:.1f} MHz at 0.9 V), its curve scaled to "
          f"{F_RING / 1e6:.0f} MHz at each lock control; itrim {itrim} from its kappa count")
    for v, r in zip(LOCKS, results):
        print(f"lock at {v:.1f} V: PFD, pump, filter and bias on transistors, behavioural ring "
              f"and divider, started {1e3 * START_OFF:.0f} mV off lock")
        if not r["pulled"]:
            print(f"lock at {v:.1f} V: the loop did not pull in ({'; '.join(r['causes'])}); its "
                  f"spur counts as {UNLOCKED_DBC:.0f} dBc, the carrier being off frequency")
        print(f"pulled_in_{tag(v)} = {int(r['pulled'])}")
        print(f"kvco_i_{tag(v)}_mhz_v = {r['kvco_i_mhz_v']:.4g}")
        print(f"ring_cin_{tag(v)}_ff = {c_ring[v] * 1e15:.3g}")
        print(f"vctl_{tag(v)}_v = {r['vctl']:.5f}")
        print(f"vm_{tag(v)}_uv = {r['vm_uv']:.4g}")
        print(f"phase_offset_{tag(v)}_ps = {r['offset_ps']:.4g}")
        print(f"ref_spur_{tag(v)}_dbc = {r['spur']:.2f}")
    print(f"worst of the three lock controls: {v_worst:.1f} V")
    print(f"ring_code = {code}")
    print(f"itrim = {itrim}")
    print(f"ref_spur_dbc = {value:.2f}")


if __name__ == "__main__":
    main()
