# -----------------------------------------------------------------------------
# pump.py  the pump's trim law: gain at itrim 15 over 0
# -----------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
from model import fit      # noqa: E402  (before blockchar puts benches/ first on the path)
import benchenv            # noqa: E402
import blockchar           # noqa: E402

VCTLS = (0.5, 0.9, 1.3)    # lock-control range ends and the park level
DESIGN = 23 / 8            # Icp = 100 uA (8 + itrim) / 16


def main():
    env = benchenv.read("pump")
    try:
        # blockchar.pump: the DC table over vctl and itrim, the charge a pulse at itrim 8
        figures = blockchar.pump(env, env.folder)
        pump = fit.Pump(fit.read_columns(env.folder, "pump_table.csv",
                                         ("vctl_v", "itrim", "i_up_ua", "i_dn_ua")),
                        fit.read_columns(env.folder, "pump_charge.csv",
                                         ("itrim", "vctl_v", "phase_err_ps", "charge_fc")))
        ratios = {v: pump.gain(v, 15) / pump.gain(v, 0) for v in VCTLS}
    except (blockchar.CharError, fit.FitError, OSError, ValueError) as err:
        benchenv.fail("pump", str(err))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for v, ratio in ratios.items():
        print(f"trim_ratio_{v:.1f}v = {ratio:.4f}".replace(".", "p", 1))
    # the control where the ratio departs most from the design's
    worst = max(ratios.values(), key=lambda r: abs(r - DESIGN))
    print(f"trim_ratio = {worst:.4f}")


if __name__ == "__main__":
    main()
