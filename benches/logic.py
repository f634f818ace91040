# -----------------------------------------------------------------------------
# logic.py  cocotb cases around the model, and the reset test
# -----------------------------------------------------------------------------
import os
import subprocess
import sys
import time
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LOGIC = os.path.join(ROOT, "tests", "logic")
sys.path.insert(0, LOGIC)
sys.path.insert(0, ROOT)
import measure    # noqa: E402
import simulate   # noqa: E402


class BenchError(RuntimeError):
    pass


def fail(message):
    sys.exit(f"logic: {message}")


def tool(command, folder, name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"))
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = " | ".join((done.stderr or done.stdout).strip().splitlines()[-3:])
        raise BenchError(f"{command[0]} ({name}) exited with {done.returncode}: {tail}")
    return done.stdout


# -----------------------------------------------------------------------------
# Short tests of the bench's own measurements
# -----------------------------------------------------------------------------
def self_test():
    suite = unittest.defaultTestLoader.discover(LOGIC, pattern="test_measure.py")
    result = unittest.TextTestRunner(stream=open(os.devnull, "w")).run(suite)
    if not result.wasSuccessful() or result.testsRun == 0:
        raise BenchError(f"the measurements' short tests fail ({len(result.failures)} failures, "
                         f"{len(result.errors)} errors)")


# -----------------------------------------------------------------------------
# Reset test: every output of lq_ctrl known, no prescaled clock
# -----------------------------------------------------------------------------
def start_reset_test(folder):
    vvp = os.path.join(folder, "tb_reset.vvp")
    tool(["iverilog", "-g2012", "-o", vvp, "-s", "tb_reset",
          os.path.join(LOGIC, "tb_reset.sv")] + simulate.sources(), folder, "reset_build")
    return subprocess.Popen(["vvp", "-n", vvp], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def output_ports(folder):
    listing = os.path.join(folder, "outputs.txt")
    sources = " ".join(simulate.sources())
    tool(["yosys", "-q", "-p", f"read_slang {sources} --top {simulate.TOP}; "
          f"tee -q -o {listing} select -list {simulate.TOP}/o:*"], folder, "outputs")
    with open(listing) as handle:
        ports = [line.strip().split("/", 1)[1] for line in handle if "/" in line]
    if not ports:
        raise BenchError("yosys lists no output of lq_ctrl")
    return ports


def finish_reset_test(process, folder, ports):
    log, _ = process.communicate()
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(log)
    if process.returncode != 0:
        raise BenchError(f"the reset test exited with {process.returncode}")
    unknown, unchecked = measure.reset_outcome(log, ports)
    if unchecked:
        raise BenchError(f"the reset test does not check {', '.join(unchecked)}")
    return unknown


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR unset (run it through signoff)")
    os.makedirs(folder, exist_ok=True)
    started = time.time()
    try:
        import cocotb
        import test_lq_ctrl
        self_test()
        reset = start_reset_test(folder)
        ports = output_ports(folder)
        cases_folder = os.path.join(folder, "cases")
        runner = simulate.build(cases_folder)
        outcome = simulate.run(runner, cases_folder, "test_lq_ctrl")
        unknown = finish_reset_test(reset, folder, ports)
    except (BenchError, simulate.SimulationError, measure.MeasureError, ImportError) as err:
        fail(err)
    missing = [name for name in test_lq_ctrl.CASES if name not in outcome]
    if missing:
        fail(f"the simulation stopped before {', '.join(missing)}; see {cases_folder}")

    versions = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    print(f"cocotb {cocotb.__version__}, {versions.splitlines()[0] if versions else 'Icarus'}, "
          f"tables in tests/cases (see their README)")
    misses = 0
    for name in test_lq_ctrl.CASES:
        passed, message = outcome[name]
        misses += not passed
        print(f"case {name}: {'pass' if passed else 'miss (' + message + ')'}")
    for name in unknown:
        print(f"reset test: {name} unknown")
    print(f"failures = {misses}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"sim_min = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
