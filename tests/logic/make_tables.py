# -----------------------------------------------------------------------------
# make_tables.py  corner tables for the logic bench
# -----------------------------------------------------------------------------
import hashlib
import importlib.util
import os
import shutil
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases")

CONTROLS = (0.5, 0.7, 0.9, 1.1, 1.3)
CODES = 64
TABLES = ("ring_table.csv", "pump_table.csv", "pump_charge.csv", "lpf.csv", "delays.csv",
          "corner.csv", "ring_start.csv")

# -----------------------------------------------------------------------------
# Hand-typed slipping loop
# -----------------------------------------------------------------------------
# Pump current at itrim 8 (uA), R (ohm), C1 and C2 (F), feedback delay at N = 6 and 12,
# reference and reset delays (s), supply (V) and temperature (C), typed by hand near tt.
#          icp    r      c1        c2        fb6      fb12     ref      reset    vdd   temp
SLIP_TT = (100.0, 13000, 35.0e-12, 1.20e-12, 1.10e-9, 1.20e-9, 0.25e-9, 150e-12, 1.80, 27)

# 4 % steps with 1200 MHz midway between codes 40 and 41, kappa 2 %/V, so no control within 0.5
# to 1.3 V reaches N = 12 in either band.
SLIP = dict(f_mid=1200.0, step=1.04, code_mid=40.5, kappa=0.02)


def ring_rows(f_of):
    header = (["code"] + [f"f_{v:.1f}".replace(".", "p") + "_mhz" for v in CONTROLS]
              + [f"duty_{v:.1f}".replace(".", "p") + "_pct" for v in CONTROLS] + ["iring_0p9_ua"])
    rows = []
    for code in range(CODES):
        f = [f_of(code, v) for v in CONTROLS]
        rows.append([code] + [f"{x:.3f}" for x in f] + ["50.0"] * len(CONTROLS)
                    + [f"{120.0 * f[2] / f_of(32, 0.9):.2f}"])
    return header, rows


def pump_rows(icp):
    header = ["vctl_v", "itrim", "i_up_ua", "i_dn_ua"]
    rows = []
    for trim in range(16):
        nominal = icp * (8 + trim) / 16
        for k in range(15):
            v = 0.2 + 0.1 * k
            up = 1.01 * nominal * min(1.0, (1.6 - v) / 0.3)
            dn = nominal * min(1.0, (v - 0.2) / 0.3)
            rows.append([f"{v:.1f}", trim, f"{max(up, 0.01 * nominal):.3f}",
                         f"{max(dn, 0.01 * nominal):.3f}"])
    return header, rows


def charge_rows(icp, reset):
    header = ["itrim", "vctl_v", "phase_err_ps", "charge_fc"]
    offsets = (-2000, -1000, -500, -200, -100, -50, -20, 0, 20, 50, 100, 200, 500, 1000, 2000)
    rows = []
    for trim in (0, 4, 8, 12, 15):
        nominal = icp * (8 + trim) / 16
        up, dn = 1.01 * nominal, nominal
        for v in (0.5, 0.9, 1.3):
            for e in offsets:
                single = up * e if e >= 0 else dn * e
                overlap = (up - dn) * reset * 1e12
                rows.append([trim, f"{v:.1f}", e, f"{(single + overlap) * 1e-3:.5f}"])
    return header, rows


def write(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(str(x) for x in row) + "\n")


def slipping(code, v):
    x = v - 0.9
    return SLIP["f_mid"] * SLIP["step"] ** (code - SLIP["code_mid"]) * (1.0 + SLIP["kappa"] * x)


def slip(folder):
    icp, r, c1, c2, fb6, fb12, ref, reset, vdd, temp = SLIP_TT
    os.makedirs(folder, exist_ok=True)
    write(folder, "ring_table.csv", *ring_rows(slipping))
    write(folder, "pump_table.csv", *pump_rows(icp))
    write(folder, "pump_charge.csv", *charge_rows(icp, reset))
    write(folder, "lpf.csv", ["r_ohm", "c1_f", "c2_f"], [[r, c1, c2]])
    write(folder, "delays.csv", ["name", "seconds"],
          [["fb_n6", fb6], ["fb_n12", fb12], ["ref", ref], ["pfd_reset", reset]])
    write(folder, "corner.csv", ["name", "value"],
          [["vdd_v", vdd], ["temp_c", temp], ["vpark_v", f"{vdd / 2:.4f}"],
           ["vpark_lo_v", f"{vdd * 7 / 18:.4f}"], ["vpark_hi_v", f"{vdd * 11 / 18:.4f}"]])
    write(folder, "ring_start.csv", ["t_us", "f_ratio"], [["0.05", "1.0"], ["2.45", "1.0"]])
    stamp(folder, "a test case: tt's pump, filter and delays with a ring whose 4 % steps put "
                  "1200 MHz out of reach of both neighbouring bands (kappa 2 %/V), started "
                  "settled")


# -----------------------------------------------------------------------------
# Characterised corner, through signoff's environment
# -----------------------------------------------------------------------------
def characterised():
    sys.path.insert(0, ROOT)
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import benchenv
    spec = importlib.util.spec_from_file_location("model_bench",
                                                  os.path.join(ROOT, "benches", "model.py"))
    model_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model_bench)
    env = benchenv.read("tables")
    scratch = env.path("tables")
    began = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    # the logic bench reads neither the noise nor the drift tables
    try:
        runs, _ = model_bench.characterise(env, scratch, noise=False, drift=False)
    except model_bench.BenchError as err:
        benchenv.fail("tables", str(err))
    with open(env.netlist, "rb") as handle:
        netlist = hashlib.sha256(handle.read()).hexdigest()[:12]
    folder = os.path.join(CASES, f"tables_{env.corner}")
    os.makedirs(folder, exist_ok=True)
    for name in TABLES:
        shutil.copy(os.path.join(scratch, name), folder)
    stamp(folder, f"characterised from the cells at {env.corner} ({env.vdd:g} V, {env.temp:g} C) "
                  "by ring.measure, blockchar.pump, blockchar.lpf, blockchar.delays and "
                  "blockchar.ring_start, in the "
                  f"run `signoff sim tests/logic/tables.toml tables --corner {env.corner}` "
                  f"started {began} in {env.folder} (cells netlist sha256 {netlist}...)")
    for line in runs:
        print(line)
    print(f"tables_written = {len(TABLES)}")


def start_curve():
    """ring_start.csv alone into this corner's committed tables, through signoff's environment."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import benchenv
    import blockchar
    env = benchenv.read("tables")
    began = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    try:
        figures = blockchar.ring_start(env, env.path("start"))
    except blockchar.CharError as err:
        benchenv.fail("tables", str(err))
    with open(env.netlist, "rb") as handle:
        netlist = hashlib.sha256(handle.read()).hexdigest()[:12]
    folder = os.path.join(CASES, f"tables_{env.corner}")
    shutil.copy(os.path.join(env.path("start"), "ring_start.csv"), folder)
    with open(os.path.join(folder, "README.md"), "a") as handle:
        handle.write(f"ring_start.csv alone is characterised by blockchar.ring_start in the run "
                     f"`signoff sim tests/logic/tables.toml start --corner {env.corner}` started "
                     f"{began} in {env.folder} (cells netlist sha256 {netlist}...).\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def stamp(folder, how):
    with open(os.path.join(folder, "README.md"), "w") as handle:
        handle.write("Generated by tests/logic/make_tables.py; do not edit by hand. "
                     f"These tables are {how}.\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["slip"]:
        slip(os.path.join(CASES, "tables_slip"))
    elif sys.argv[1:] == ["start"]:
        start_curve()
    elif not sys.argv[1:]:
        characterised()
    else:
        sys.exit("usage: make_tables.py slip (the hand-typed slipping case), or with no argument "
                 "or `start` (the ring's start curve alone) through `signoff sim "
                 "tests/logic/tables.toml tables|start --corner CORNER --out DIR`")
