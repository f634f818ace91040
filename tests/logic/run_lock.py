# -----------------------------------------------------------------------------
# run_lock.py  lock time at N = 6 to 12 from one folder of tables
# -----------------------------------------------------------------------------
import json
import os
import shutil
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import simulate  # noqa: E402

NDIVS = range(6, 13)


def main(tables):
    if not os.path.isdir(tables):
        sys.exit(f"run_lock: {tables} is not a folder of tables")
    folder = tempfile.mkdtemp(prefix="run_lock_", dir=os.environ.get("TMPDIR", "/tmp"))
    results = os.path.join(folder, "lock")
    os.makedirs(results)
    try:
        runner = simulate.build(folder)
        cases = simulate.run(runner, folder, "test_lock",
                             extra_env={"LQ_TABLES": os.path.abspath(tables),
                                        "LQ_LOCK_OUT": results})
        failed = []
        for ndiv in NDIVS:
            path = os.path.join(results, f"n{ndiv}.json")
            passed, message = cases.get(f"lock_n{ndiv}", (False, "the case did not run"))
            if not os.path.exists(path):
                failed.append(f"N = {ndiv}: {message or 'no result'}")
                continue
            with open(path) as handle:
                result = json.load(handle)
            if not passed or result["lock_s"] is None:
                failed.append(f"N = {ndiv}: {message}")
                continue
            print(f"lock_us_n{ndiv} = {result['lock_s'] * 1e6:.3f}")
        if failed:
            sys.exit("run_lock: " + " | ".join(failed))
    except simulate.SimulationError as err:
        sys.exit(f"run_lock: {err}")
    finally:
        shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_lock.py TABLE_DIR (prints lock_us_n6 .. lock_us_n12; exits non-zero "
                 "when a ratio does not lock)")
    main(sys.argv[1])
