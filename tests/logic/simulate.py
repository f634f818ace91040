# -----------------------------------------------------------------------------
# simulate.py  build the logic for Icarus and run cocotb cases
# -----------------------------------------------------------------------------
import glob
import os

from cocotb_tools.runner import get_runner

from measure import case_results

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
TOP = "lq_ctrl"
SEED = 1


class SimulationError(RuntimeError):
    pass


def sources():
    found = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not found:
        raise SimulationError("no SystemVerilog in rtl/")
    return found


def build(folder):
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, always=True,
                 timescale=("1ps", "1ps"), log_file=os.path.join(folder, "build.log"))
    return runner


def run(runner, folder, module, cases=None, extra_env=None):
    """Runs cocotb cases; returns {case: (passed, message)} from the results file."""
    results = os.path.join(folder, f"{module}.xml")
    if os.path.exists(results):
        os.remove(results)
    env = {"PYTHONPATH": os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")])}
    env.update(extra_env or {})
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                testcase=cases, seed=SEED, extra_env=env, results_xml=results,
                log_file=os.path.join(folder, f"{module}.log"))
    return case_results(results)
