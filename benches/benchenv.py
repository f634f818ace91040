# -----------------------------------------------------------------------------
# benchenv.py  signoff's environment for the command benches
# -----------------------------------------------------------------------------
import os
import subprocess
import sys
import threading
from dataclasses import dataclass

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


@dataclass(frozen=True)
class Env:
    bench:   str
    header:  str
    netlist: str
    folder:  str
    vdd:     float
    temp:    float
    corner:  str
    seed:    int
    root:    str

    def includes(self, *more):
        return [self.header, self.netlist, *more]

    def path(self, *parts):
        return os.path.join(self.folder, *parts)


def fail(bench, message):
    sys.exit(f"{bench}: {message}")


def processes():
    """ngspice processes a bench may run at once: the cores signoff hands it, OMP_NUM_THREADS."""
    text = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(text)
    except ValueError:
        raise SystemExit(f"OMP_NUM_THREADS = '{text}' is not a count of cores")
    return max(1, count)


def spiceinit(folder):
    # Runs of one folder start side by side: rewriting the file in place let an ngspice starting
    # at that moment read it empty (no hsa mode, other results), so it is replaced whole, once.
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, ".spiceinit")
    if os.path.exists(path):
        with open(path) as fh:
            if fh.read() == SPICEINIT:
                return
    part = f"{path}.{os.getpid()}.{threading.get_ident()}"
    with open(part, "w") as fh:
        fh.write(SPICEINIT)
    os.replace(part, path)


def read(bench):
    """The corner that signoff gives; exits with the cause when any of it is missing."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        fail(bench, f"{', '.join(missing)} unset (run it through signoff)")
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(env[name]):
            fail(bench, f"{env[name]} is missing")
    try:
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
        seed = int(env.get("SIGNOFF_SEED") or 0)
    except ValueError as err:
        fail(bench, f"unreadable corner value: {err}")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spiceinit(env["SIGNOFF_DIR"])
    return Env(bench, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], vdd,
               temp, env["SIGNOFF_CORNER"], seed, root)


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
FAULTS = ("error:", "timestep too small", "aborted", "singular")


def log_faults(text):
    """The lines of an ngspice log that mark a failed run."""
    return [line for line in text.splitlines()
            if line.lower().startswith(("error", "fatal"))
            or any(key in line.lower() for key in FAULTS)]


def ngspice(folder, deck_name, log_path):
    """Run ngspice -b on folder/deck_name, its output into log_path; the exit code."""
    with open(log_path, "w") as log:
        # subprocess.run looked up here, so that a bench's process pool that stands in for it
        # (model.py's NgspiceSlots) holds this run too
        return subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
