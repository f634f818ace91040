# -----------------------------------------------------------------------------
# benchenv.py  signoff's environment for the command benches
# -----------------------------------------------------------------------------
import fcntl
import hashlib
import os
import re
import shutil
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
# ngspice runs, shared between the benches of one sign-off run
# -----------------------------------------------------------------------------
# The ring bench and the model bench run the same ring table decks at a corner, and the model
# and loop benches the same pump, filter and delay decks. A deck run with share=True is run once
# in a sign-off run: the first bench to ask runs it, the others wait for it and take copies of
# its outputs. The key is the deck with each include replaced by the content that it brings
# (for a netlist, only the subcircuits the deck reaches), so any change of circuit, corner,
# sample or stimulus is a new run. The store lies in the run's own folder and goes with it.
SHARED = ".shared_runs"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.I)


def _logical_lines(text):
    """Lines with '+' continuations joined, comments and '$' tails dropped."""
    out = []
    for line in text.splitlines():
        line = line.split(" $", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def _subckts(lines):
    """{name: its lines} of a netlist's .subckt blocks, or None where it has none."""
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name = words[1].lower()
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if head == ".ends":
                name = None
    return blocks or None


def _called(lines):
    """Names of the subcircuits that X lines call."""
    names = set()
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0] in "xX" and len(words) > 1:
            names.add(words[-1].lower())
    return names


def share_key(folder, text):
    """The deck's identity: its lines with every include's content in place of its path; None
    where an include is missing."""
    digest = hashlib.sha256(SPICEINIT.encode())
    deck = _logical_lines(text)
    reach, netlists = _called(deck), []
    for line in deck:
        match = INCLUDE.match(line)
        if not match:
            digest.update(line.encode() + b"\n")
            continue
        path = os.path.join(folder, match.group(2))
        if not os.path.isfile(path):
            return None          # ngspice gives the cause
        with open(path) as handle:
            lines = _logical_lines(handle.read())
        blocks = _subckts(lines)
        if blocks is None:
            digest.update(("\n".join(lines) + match.group(3) + "\n").encode())
        else:
            netlists.append(blocks)
    # subcircuits reached from the deck, through every netlist, each once
    known = {}
    for blocks in netlists:
        known.update(blocks)
    todo, seen = sorted(reach), set()
    while todo:
        name = todo.pop()
        if name in seen or name not in known:
            continue
        seen.add(name)
        todo += sorted(_called(known[name][1:]))
    for name in sorted(seen):
        digest.update(("\n".join(known[name]) + "\n").encode())
    return digest.hexdigest()[:32]


def _store():
    top = os.environ.get("SIGNOFF_DIR")
    if not top:
        return None
    # SIGNOFF_DIR is <run>/spec/<bench>/<corner>: one store for every bench of the run
    return os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(top))), SHARED)


def ngspice(folder, deck_name, log_path, outputs=(), share=False):
    """Run ngspice -b on folder/deck_name, its output into log_path; the exit code.

    With share, a run that exited 0 and wrote every one of outputs is kept for the other
    benches of this sign-off run, and a deck that one of them ran already, with every output
    asked for here, is not run again: its outputs and log are copied here, the log led by a line
    that names the run."""
    store = _store() if share else None
    if store is None:
        return _run(folder, deck_name, log_path)
    with open(os.path.join(folder, deck_name)) as handle:
        key = share_key(folder, handle.read())
    if key is None:
        return _run(folder, deck_name, log_path)
    place = os.path.join(store, key)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done = os.path.join(place, "done")
            kept = all(os.path.exists(os.path.join(place, n)) for n in outputs)
            if os.path.exists(done) and kept:
                with open(done) as handle:
                    source = handle.read().strip()
                for name in outputs:
                    shutil.copy(os.path.join(place, name), os.path.join(folder, name))
                with open(os.path.join(place, "log")) as handle, open(log_path, "w") as out:
                    out.write(f"* shared run: this deck ran once, in {source}; its log and "
                              f"outputs are copied from there\n" + handle.read())
                return 0
            code = _run(folder, deck_name, log_path)
            if code == 0 and all(os.path.exists(os.path.join(folder, n)) for n in outputs):
                for name in outputs:
                    shutil.copy(os.path.join(folder, name), os.path.join(place, name))
                shutil.copy(log_path, os.path.join(place, "log"))
                with open(done + ".part", "w") as handle:
                    handle.write(os.path.abspath(folder) + "\n")
                os.replace(done + ".part", done)
            return code
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _run(folder, deck_name, log_path):
    with open(log_path, "w") as log:
        # subprocess.run looked up here, so that a bench's process pool that stands in for it
        # (model.py's NgspiceSlots) holds this run too
        return subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
