"""The `spur` bench: reference spur on I at 600 MHz from the PFD, pump and filter in lock.

A command bench (cell = ["lq_bias", "lq_pfd", "lq_cp", "lq_lpf", "lq_ring"]). At the corner that signoff
gives ($SIGNOFF_HEADER: models, temperature, vdd; $SIGNOFF_NETLIST: the cells) it writes one
deck in $SIGNOFF_DIR and runs ngspice there:
- lq_bias feeds lq_cp (itrim = 3) and gives vpark; lq_pfd gets ref from a 50 ohm source with
  300 ps edges and fb from an ideal clock whose phase a behavioural integrator moves by
  Kfb * (vctl - 0.9 V), Kfb = kappa * f_ring / 24 (the ring and the divide-by-24 as one ideal
  oscillator), so the loop is closed and settles to the static phase offset that cancels the
  pump's mismatch and leakage; 50 fF at vctl stands for the ring's input.
- vctl and vc1 start at 0.9 V (.ic); the PFD is held in reset (rstb) until 0.5 ns after the
  ref edge at 90 ns, so the first counted ref and fb edges (110 ns) coincide; the run lasts T_STOP; the ripple is read over the last
  N_AVG reference periods: the 50 MHz component of vctl (amplitude Vm, a DFT over whole periods
  of the uniformly resampled waveform).
- beta = Kvco_I * Vm / fref with Kvco_I = kappa * f_ring / 2 (I is the ring divided by 2);
  ref_spur_dbc = 20 log10(beta / 2).
The ring gain is measured first, at this corner, on the ring with its real bias (benches share
no results): the code nearest 1200 MHz at vctl = 0.9 V, and kappa from the chord of f between 0.7
and 1.1 V in that band (benches/loopdeck.py, find_preset); f_ring = 1200 MHz. Both are printed.
Prints kappa_per_v, f_ring_mhz, vm_uv, vctl_v, phase_offset_ps, ref_spur_dbc. Exits non-zero,
printing no figure, when the simulation fails, data are missing, or the loop has not settled
(vctl moving more than 2 mV over the averaging window).
"""
import argparse
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopdeck as ld  # noqa: E402

FREF = 50e6
T_STOP = 2.0e-6
N_AVG = 10
VC0 = 0.9


def deck(header, netlist, vdd, kfb):
    tper = 1.0 / FREF
    return f"""* lepus-quad spur bench: PFD, pump and filter in lock
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
* ref: 50 ohm source, 300 ps edges, rising edges at 10 ns + k * 20 ns
Vref refsrc 0 pulse(0 {vdd} 9.85n 0.3n 0.3n {tper / 2 - 0.3e-9:.4e} {tper:.4e})
Rref refsrc ref 50
* fb: ideal clock advanced by ph cycles; d(ph)/dt = Kfb * (vctl - {VC0}), integrated on 1 F
Bph 0 ph I = {kfb:.6e} * (v(vctl) - {VC0})
Cph ph 0 1
Rph ph 0 1e12
Bfb fbsrc 0 V = {vdd / 2} * (1 + tanh(30 * sin(6.283185307 * ({FREF:.6e} * (time - 10n) + v(ph)))))
* 50 ohm: isolates the steep behavioural source from the PFD's input (time steps at ff)
Rfb fbsrc fb 50
XB vdd 0 vdd ibcp ibr ibd ibm vpk 0 0 lq_bias
Vrs rs 0 pwl(0 0 90.5n 0 90.6n {vdd})
XP vdd 0 rs ref fb up upb dn dnb wide lq_pfd
XC vdd 0 up upb dn dnb ibcp vdd vdd 0 0 vpk vctl vc1 lq_cp
XF vctl vc1 0 lq_lpf
Cring vctl 0 50f
Vr ibr 0 0.7
Vd ibd 0 0.7
.ic v(vctl)={VC0} v(vc1)={VC0} v(ph)=0
.control
set wr_singlescale
set wr_vecnames
tran 0.02n {T_STOP:.4e} 0 20p
wrdata spur_out.txt v(vctl) v(vc1) v(ph)
quit 0
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and folder and vdd):
        sys.exit("spur: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD must be set")
    for p in (header, netlist):
        if not os.path.exists(p):
            sys.exit(f"spur: {p} is missing")
    vdd = float(vdd)
    os.makedirs(folder, exist_ok=True)
    try:
        code, _, tab = ld.find_preset(os.path.join(folder, "ring"), [header, netlist], vdd, 1200.0)
    except ld.BenchError as e:
        sys.exit(f"spur: ring gain: {e}")
    f_ring = 1.2e9
    kappa = (tab[(code, 1.1)] - tab[(code, 0.7)]) / 0.4 / 1200.0
    kvco_ring = kappa * f_ring          # Hz/V at the ring
    kfb = kvco_ring / 24.0                  # Hz/V at fb (ring / 24 = 50 MHz at 1.2 GHz)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "spur.sp"), "w") as f:
        f.write(deck(os.path.abspath(header), os.path.abspath(netlist), vdd, kfb))
    out = os.path.join(folder, "spur_out.txt")
    if os.path.exists(out):
        os.remove(out)
    try:
        r = subprocess.run(["ngspice", "-b", "spur.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=1800)
    except subprocess.TimeoutExpired:
        sys.exit("spur: ngspice timed out")
    with open(os.path.join(folder, "spur.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(out):
        sys.exit(f"spur: ngspice failed (exit {r.returncode}); see {folder}/spur.log")
    low = (r.stdout + r.stderr).lower()
    if "timestep too small" in low or "simulation(s) aborted" in low:
        sys.exit(f"spur: the transient did not finish; see {folder}/spur.log")
    d = np.loadtxt(out, skiprows=1)
    t, vctl, ph = d[:, 0], d[:, 1], d[:, 3]
    if t[-1] < T_STOP * 0.999:
        sys.exit(f"spur: the transient stopped at {t[-1]:.3e} s")
    t0 = T_STOP - N_AVG / FREF
    n = 200 * N_AVG
    tu = t0 + np.arange(n) * (N_AVG / FREF) / n
    vu = np.interp(tu, t, vctl)
    per = vu.reshape(N_AVG, 200).mean(axis=1)
    drift = abs(per[-1] - per[0])
    if drift > 2e-3:
        sys.exit(f"spur: vctl still moves {1e3 * drift:.2f} mV over the last {N_AVG} periods: not settled")
    c = np.exp(-2j * np.pi * FREF * (tu - t0))
    vm = 2.0 * abs(np.mean(vu * c))
    kvco_i = kvco_ring / 2.0
    beta = kvco_i * vm / FREF
    if beta <= 0:
        sys.exit("spur: no 50 MHz ripple found (beta = 0)")
    spur = 20.0 * math.log10(beta / 2.0)
    # fb lags ref by -ph cycles; a whole cycle slipped in the first edges is the same lock
    cyc = -np.interp(T_STOP, t, ph)
    offset_ps = (cyc - round(cyc)) / FREF * 1e12
    print(f"ring_code = {code}")
    print(f"kappa_per_v = {kappa:.4g}")
    print(f"f_ring_mhz = {f_ring / 1e6:.6g}")
    print(f"vm_uv = {1e6 * vm:.4g}")
    print(f"vctl_v = {np.mean(vu):.5f}")
    print(f"phase_offset_ps = {offset_ps:.4g}")
    print(f"ref_spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    main()
