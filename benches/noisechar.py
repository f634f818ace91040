# -----------------------------------------------------------------------------
# noisechar.py  noise sources of the loop for the jitter estimate
# -----------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchenv  # noqa: E402

BOLTZMANN  = 1.380649e-23
FREF       = 50e6
F_TARGET   = 1.2e9                # ring frequency at lock, I at 600 MHz
F_GRID     = np.geomspace(1e3, 100e6, 51)
STAGES     = ("n1", "n2", "n3")   # the ring's stage nodes, n3 -> n1 -> n2 -> n3
KICK_NODE  = "n1"
KICKS      = 24                   # charge kicks a node, spread over one cycle
KICK_GAP   = 3                    # cycles from one kick to the next
KICK_SKIP  = 1.0                  # cycles after a kick before its phase is read
KICK_SHARE = 0.01                 # kick charge as a share of a stage's charge swing
KICK_WIDTH = 4e-12                # triangular kick pulse, base width
KICK_STEP  = 4e-12                # largest time step of the kick runs, 200 a cycle
FROZEN     = 64                   # frozen bias points over one cycle
SETTLE     = 12e-9                # ring start-up before any measure
DV_CTL     = 0.02                 # vctl nudge for kvco, V
DIB_SHARE  = 0.02                 # ib nudge for kib, share of ib_ring
DV_GATE    = 1e-3                 # gate nudge for the ISF sensitivities, V
ITRIM      = 8                    # nominal pump trim, 100 uA
C_OSC      = 15e-15               # lq_duty and lq_pre16 inputs at osc
C_PUMP_IN  = 10e-15               # one pump switch gate on each PFD output
PROCESSES  = 3
RUNS_ISF   = 2


class NoiseError(RuntimeError):
    pass


SLOTS = [threading.BoundedSemaphore(PROCESSES)]     # ngspice processes at once


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
@dataclass
class Device:
    name:  str
    kind:  str          # mos, res, cap
    nodes: tuple        # mos: d g s b; res: a b body; cap: a b
    line:  str


@dataclass
class Cell:
    name:    str
    ports:   tuple
    devices: list
    body:    list = field(default_factory=list)
    params:  list = field(default_factory=list)

    def nodes(self):
        return {n for d in self.devices for n in d.nodes} | set(self.ports)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def device_of(line):
    tokens = line.split()
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    letter = name[0].lower()
    if letter == "x":
        model = positional[-1].lower()
        nodes = tuple(positional[:-1])
        if "fet" in model and len(nodes) == 4:
            return Device(name, "mos", nodes, line)
        if "res" in model and len(nodes) in (2, 3):
            return Device(name, "res", nodes, line)
        if "cap" in model and len(nodes) >= 2:
            return Device(name, "cap", nodes, line)
        raise NoiseError(f"{name}: instance of {model} is not a kit device")
    if letter == "r":
        return Device(name, "res", tuple(positional[:2]), line)
    if letter == "c":
        return Device(name, "cap", tuple(positional[:2]), line)
    raise NoiseError(f"{name}: element kind '{letter}' is not read here")


def read_cell(netlist, name):
    """The subcircuit NAME of a netlist file, flat, kit devices only."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as err:
        raise NoiseError(f"{netlist}: {err}") from None
    lines = logical_lines(text)
    start = [k for k, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise NoiseError(f"{netlist} holds {len(start)} subcircuits named {name}")
    ports = tuple(lines[start[0]].split()[2:])
    devices, body, params = [], [], []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return Cell(name, ports, devices, body, params)
        if line.lower().startswith(".param"):
            body.append(line)
            params.append(line)
            continue
        if line.startswith("."):
            raise NoiseError(f"{name}: control line '{line}' inside the subcircuit")
        body.append(line)
        devices.append(device_of(line))
    raise NoiseError(f"{name}: no .ends")


def probe_cell(cell, extra):
    """A copy of the cell with internal nodes brought out as ports after its own."""
    missing = [n for n in extra if n not in cell.nodes()]
    if missing:
        raise NoiseError(f"{cell.name} has no node {', '.join(missing)}")
    ports = list(cell.ports) + [n for n in extra if n not in cell.ports]
    return "\n".join([f".subckt {cell.name}_probe {' '.join(ports)}"] + cell.body
                     + [f".ends {cell.name}_probe"]), ports


def channel_group(cell, node, stops):
    """Devices whose channels connect to node without passing a stop node, and their gates."""
    group, seen, todo = [], {node}, [node]
    while todo:
        here = todo.pop()
        for device in cell.devices:
            if device in group or device.kind == "cap":
                continue
            ends = (device.nodes[0], device.nodes[2]) if device.kind == "mos" else device.nodes[:2]
            if here not in ends:
                continue
            group.append(device)
            for other in ends:
                if other not in seen and other not in stops:
                    seen.add(other)
                    todo.append(other)
    gates = sorted({d.nodes[1] for d in group if d.kind == "mos"})
    inner = sorted(seen - {node})
    if not group:
        raise NoiseError(f"{cell.name}: nothing drives node {node}")
    return group, gates, inner


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------
def ngspice(folder, name, text, outputs):
    """Writes the deck, runs it when a process slot is free, returns the log; raises on a
    failure or a missing output."""
    benchenv.spiceinit(folder)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    log_path = path.rsplit(".", 1)[0] + ".log"
    with SLOTS[0]:
        try:
            code = benchenv.ngspice(folder, name, log_path)
        except FileNotFoundError:
            raise NoiseError("ngspice is not on PATH") from None
    with open(log_path) as handle:
        log_text = handle.read()
    bad = benchenv.log_faults(log_text)
    if code != 0 or bad:
        raise NoiseError(f"ngspice failed on {path} (exit {code}): {' | '.join(bad[:3])}")
    missing = [o for o in outputs if not os.path.exists(os.path.join(folder, o))]
    if missing:
        raise NoiseError(f"{path} wrote no {', '.join(missing)}")
    return log_text


def read_raw(path):
    """An ASCII raw file: {plot name: {vector: array}}, complex where the plot is."""
    if not os.path.exists(path):
        raise NoiseError(f"{path} was not written")
    plots = {}
    with open(path) as handle:
        text = handle.read()
    for block in text.split("Title:")[1:]:
        head, _, values = block.partition("\nValues:")
        fields = dict(line.split(":", 1) for line in head.splitlines()[1:] if ":" in line)
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
            names = [line.split()[1] for line in head.split("Variables:")[-1].splitlines()
                     if line.strip()]
            tokens = values.split()
            if len(names) != count or len(tokens) != points * (count + 1):
                raise ValueError(f"{len(tokens)} numbers for {count} x {points}")
            rows = [tokens[p * (count + 1) + 1:(p + 1) * (count + 1)] for p in range(points)]
            if "complex" in fields.get("Flags", ""):
                data = np.array([[complex(*map(float, t.split(","))) for t in row] for row in rows])
            else:
                data = np.array([[float(t) for t in row] for row in rows])
        except (KeyError, ValueError, TypeError) as err:
            raise NoiseError(f"{path}: unreadable ({err})") from None
        plots[fields["Plotname"].strip()] = dict(zip(names, data.reshape(points, count).T))
    if not plots:
        raise NoiseError(f"{path}: no plot")
    return plots


def parallel(jobs):
    """Runs callables on threads (SLOTS bounds their ngspice runs); raises the first failure."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [f.result() for f in futures]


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


def frequency(t, v, level, start, stop):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 5:
        raise NoiseError(f"only {len(edges)} rising edges between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def window_offset(t, kicked, quiet, level, start, stop):
    """Mean time by which the kicked waveforms lead the quiet ones over a window, s."""
    leads = []
    for a, b in zip(kicked, quiet):
        for rising in (True, False):
            edges_a = crossings(t, a, level, rising)
            edges_b = crossings(t, b, level, rising)
            if len(edges_b) == 0:
                continue
            for edge in edges_a[(edges_a >= start) & (edges_a <= stop)]:
                leads.append(edges_b[np.argmin(np.abs(edges_b - edge))] - edge)
    if len(leads) < 3:
        raise NoiseError(f"fewer than three edges between {start:.4g} and {stop:.4g} s")
    return float(np.mean(leads))


def isf_samples(t, kicked, quiet, kick_times, charge, period, level, skip=KICK_SKIP):
    """Impulse sensitivity at each kick: (phase in cycles after the kicked node's rising
    crossing, phase advance per injected charge in rad/C).

    kicked, quiet: the stage waveforms of the kicked ring and of its unkicked twin, the kicked
    node first; each kick's effect is the change of their offset from the window before it to
    the window after it."""
    kick_times = np.asarray(kick_times, float)
    if np.any(np.diff(kick_times) < (skip + 1) * period):
        raise NoiseError("kicks closer than the measuring window")
    bounds = [(kick_times[0] - 3 * period, kick_times[0] - 0.1 * period)]
    for k, kick in enumerate(kick_times):
        stop = kick_times[k + 1] - 0.1 * period if k + 1 < len(kick_times) else t[-1]
        bounds.append((kick + skip * period, stop))
    if bounds[0][0] < t[0] or bounds[-1][1] - bounds[-1][0] < period:
        raise NoiseError("the run does not cover the windows around the kicks")
    offsets = np.array([window_offset(t, kicked, quiet, level, a, b) for a, b in bounds])
    advance = 2 * math.pi * np.diff(offsets) / period
    rises = crossings(t, kicked[0], level)
    phases = []
    for kick in kick_times:
        before = rises[rises <= kick]
        if len(before) == 0:
            raise NoiseError(f"no rising edge of the kicked node before {kick:.4g} s")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), advance / charge


def periodic_resample(phases, values, points):
    """Samples at scattered phases (cycles) onto points uniform phases, linear and periodic."""
    phases = np.asarray(phases, float) % 1.0
    order = np.argsort(phases)
    x, y = phases[order], np.asarray(values, float)[order]
    if len(x) < 8:
        raise NoiseError(f"only {len(x)} samples over the cycle")
    gap = np.max(np.diff(np.concatenate([x, [x[0] + 1.0]])))
    if gap > 4.0 / len(x):
        raise NoiseError(f"the samples leave a gap of {gap:.3f} cycle")
    grid = np.arange(points) / points
    return np.interp(grid, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


# -----------------------------------------------------------------------------
# Ring decks
# -----------------------------------------------------------------------------
RING_PORTS = ("vdd", "vss", "en", "vctl", "ib", "b0", "b1", "b2", "b3", "b4", "b5", "osc")
CELL_PORTS = {
    "lq_ring": RING_PORTS,
    "lq_bias": ("vdd", "vss", "en", "ib_cp", "ib_ring", "ib_duty", "vpark", "pk_lo", "pk_hi"),
    "lq_cp":   ("vdd", "vss", "up", "upb", "dn", "dnb", "ib", "itrim0", "itrim1", "itrim2",
                "itrim3", "park", "vpark", "vctl", "vc1"),
    "lq_lpf":  ("vctl", "vc1", "vss"),
    "lq_pfd":  ("vdd", "vss", "rstb", "ref", "fb", "up", "upb", "dn", "dnb", "wide"),
    "lq_div2": ("vdd", "vss", "ck", "ckb", "rstb", "i", "ib", "q", "qb", "itap"),
    "lq_ndiv": ("vdd", "vss", "ck", "n0", "n1", "n2", "n3", "rstb", "fb"),
}


def check_ports(env, names):
    """Each cell's port count against the shared port lists; the decks place ports by order."""
    for name in names:
        cell = read_cell(env.netlist, name)
        if len(cell.ports) != len(CELL_PORTS[name]):
            raise NoiseError(f"{name} has {len(cell.ports)} ports, not the "
                             f"{len(CELL_PORTS[name])} of {' '.join(CELL_PORTS[name])}")


@dataclass
class RingCell:
    cell:    Cell
    probe:   str
    ports:   list
    groups:  dict       # stage node -> (devices, gates, inner nodes)
    biases:  list       # internal gate nodes of the stage groups (starver biases)
    kicked:  list       # KICK_NODE and the inner nodes of its stage


def ring_cell(env):
    check_ports(env, ("lq_ring", "lq_bias", "lq_lpf"))
    cell = read_cell(env.netlist, "lq_ring")
    rails = set(cell.ports[:2])
    groups = {node: channel_group(cell, node, rails | set(STAGES)) for node in STAGES}
    gates = {g for _, gate_list, _ in groups.values() for g in gate_list}
    biases = sorted(gates - set(STAGES) - set(cell.ports))
    if not biases:
        raise NoiseError("lq_ring: its stages have no internal bias gate")
    inner = sorted({n for _, _, inner_list in groups.values() for n in inner_list})
    probe, ports = probe_cell(cell, list(STAGES) + biases + inner)
    kicked = [KICK_NODE] + list(groups[KICK_NODE][2])
    return RingCell(cell, probe, ports, groups, biases, kicked)


def code_lines(vdd, code):
    if not 0 <= code <= 63:
        raise NoiseError(f"code {code} lies outside 0..63")
    return [f"Vb{b} b{b} 0 {vdd * ((code >> b) & 1):g}" for b in range(6)]


def ring_instance(ring, tag, vdd, vctl, ib):
    """One probed ring fed by an ideal ib and its own control; nets end in _tag."""
    inner = " ".join(f"{n}_{tag}" for n in ring.ports[len(RING_PORTS):])
    return [f"Vddr_{tag} vddr_{tag} 0 {vdd}",
            f"Vctl_{tag} vctl_{tag} 0 {vctl:.6f}",
            f"Iib_{tag} vdd ib_{tag} {ib:.6e}",
            f"xring_{tag} vddr_{tag} 0 en vctl_{tag} ib_{tag} b0 b1 b2 b3 b4 b5 osc_{tag} {inner} "
            f"lq_ring_probe",
            f"Cosc_{tag} osc_{tag} 0 {C_OSC:g}"]


def ring_deck(env, ring, title, code, rings, t_stop, max_step, saves, output, extra=()):
    """rings: (tag, vctl, ib) a ring, all in one transient."""
    vdd = env.vdd
    lines = [f"* lepus-quad noise: {title}", f".include {env.header}", f".include {env.netlist}",
             ring.probe, f"Vdd vdd 0 {vdd}", f"Ven en 0 PWL(0 0 0.2n 0 0.22n {vdd})"]
    lines += code_lines(vdd, code)
    for tag, vctl, ib in rings:
        lines += ring_instance(ring, tag, vdd, vctl, ib)
    lines += list(extra)
    lines += [".options method=trap klu", ".control", "set wr_singlescale",
              f"tran {max_step / 4:.3e} {t_stop:.6e} 0 {max_step:.3e}",
              f"wrdata {output} {' '.join(saves)}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Frozen bias points
# -----------------------------------------------------------------------------
def frozen_deck(env, title, cell, devices, forced, points, outputs, nudges, prefix,
                series=None):
    """Devices held at bias points: forced nodes on ideal sources, the rest free.

    points: one {node: volts} a point; outputs: for each point, the forced nodes whose current
    noise is written (noise1 plot, ASCII raw, one file a point and node); nudges: forced nodes
    moved by +-DV_GATE for the currents' sensitivities; series: {node: ohms} for forced nodes
    fed through a resistor. Every operating point prints the currents into the forced nodes
    after a line '@ point tag'."""
    series = series or {}
    rails = cell.ports[:2]
    inner = [n for n in forced if n not in rails]
    body = [f".subckt frozen {rails[0]} {rails[1]} {' '.join(inner)}"] + cell.params
    body += [d.line for d in devices] + [".ends frozen"]
    lines = [f"* lepus-quad noise: {title}", f".include {env.header}"] + body
    lines += [f"Vdd_f rail_p 0 {env.vdd}",
              f"xf rail_p 0 {' '.join('f_' + n for n in inner)} frozen"]
    for n in inner:
        if n in series:
            lines += [f"Vf_{n} s_{n} 0 {points[0][n]:.6f}", f"Rs_{n} s_{n} f_{n} {series[n]:g}"]
        else:
            lines.append(f"Vf_{n} f_{n} 0 {points[0][n]:.6f}")
    lines += [f"Hn_{n} o_{n} 0 Vf_{n} 1" for n in sorted({n for o in outputs for n in o})]
    lines += ["Vnoise_in nin 0 dc 0 ac 1", "Rnoise_in nin 0 1"]
    currents = " ".join(f"i(Vf_{n})" for n in inner)
    lines += [".options noacct", ".control", "set filetype=ascii", "set numdgt=12"]
    for k, point in enumerate(points):
        lines += [f"alter Vf_{n} dc = {point[n]:.6f}" for n in inner]
        lines += ["op", f"echo @ {k} base", f"print {currents}"]
        for n in outputs[k]:
            lines += [f"noise v(o_{n}) Vnoise_in dec 10 {F_GRID[0]:g} {F_GRID[-1]:g} 1",
                      "setplot noise1", f"write {prefix}_{k}_{n}.raw", "destroy all"]
        for n in nudges:
            for sign in (+1, -1):
                lines += [f"alter Vf_{n} dc = {point[n] + sign * DV_GATE:.6f}", "op",
                          f"echo @ {k} {n}{'+' if sign > 0 else '-'}", f"print {currents}"]
            lines.append(f"alter Vf_{n} dc = {point[n]:.6f}")
        lines.append("destroy all")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*(\S+) = (\S+)\s*$")


def printed_points(log):
    """{(point, tag): {vector: value}} from the '@ point tag' blocks of a log."""
    found, key = {}, None
    for line in log.splitlines():
        if line.startswith("@ "):
            parts = line.split()
            key = (int(parts[1]), parts[2])
            found[key] = {}
        elif key is not None and PRINTED.match(line):
            name, value = PRINTED.match(line).groups()
            try:
                found[key][name.lower()] = float(value)
            except ValueError:
                raise NoiseError(f"unreadable value in '{line}'") from None
    return found


def noise_parts(plot, keep=lambda name: True):
    """Per-device white and flicker current densities from a noise1 plot, A^2/Hz by frequency:
    {device: (white, flicker)}; a device is the vector name up to its generator."""
    f = plot.get("frequency")
    if f is None or len(f) != len(F_GRID) or not np.allclose(np.real(f), F_GRID, rtol=1e-6):
        raise NoiseError("a noise plot is not on the frequency grid")
    parts = {}
    for name, density in plot.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum",) or not keep(name):
            continue
        device, generator = split_generator(name)
        if generator is None:
            continue
        white, flicker = parts.get(device, (np.zeros(len(F_GRID)), np.zeros(len(F_GRID))))
        power = np.real(density) ** 2
        if "1overf" in generator:
            flicker = flicker + power
        else:
            white = white + power
        parts[device] = (white, flicker)
    if not parts:
        raise NoiseError("a noise plot holds no device contribution")
    return parts


def split_generator(name):
    """('device', 'generator') of a noise1 vector; (name, None) for a device's own total."""
    body = name[len("onoise"):].lstrip("._")
    resistor = re.match(r"^(r.*?)_(thermal|1overf)$", body)
    if resistor:
        return resistor.group(1), resistor.group(2)
    head, _, tail = body.rpartition(".")
    if head and tail in ("id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "rbps", "rbpd",
                         "rbpb", "rbdb", "rbsb", "corl"):
        return head, tail
    return body, None


# -----------------------------------------------------------------------------
# Ring: operating point, free runs, kicks, frozen points
# -----------------------------------------------------------------------------
def op_deck(env, ring, code, vctl):
    """lq_bias into the ring held at its operating point, and lq_lpf across a small drop:
    ib_ring, R, and the bias gates at the control and nudged by +-DV_CTL.

    The ring's en is high, as in lock: with en low its start-up bypass shorts the gate filter."""
    inner = " ".join(ring.ports[len(RING_PORTS):])
    prints = "i(Vib) i(Vr) " + " ".join(f"v({n})" for n in ring.biases)
    lines = [f"* lepus-quad noise: operating point", f".include {env.header}",
             f".include {env.netlist}", ring.probe, f"Vdd vdd 0 {env.vdd}",
             "xbias vdd 0 vdd ibcp ibring ibduty vpark 0 0 lq_bias",
             "Vcp ibcp 0 0.7", "Vdu ibduty 0 0.7", "Vib ibring ib 0",
             f"Vctl vctl 0 {vctl:.6f}"] + code_lines(env.vdd, code)
    lines += [f"xring vdd 0 vdd vctl ib b0 b1 b2 b3 b4 b5 osc {inner} lq_ring_probe",
              "xlpf rv rc 0 lq_lpf", f"Vr rv 0 {vctl:.6f}", f"Vc rc 0 {vctl - 0.01:.6f}"]
    lines += [".control", "set numdgt=12", "op", "echo @ 0 base", f"print {prints}"]
    for sign in (+1, -1):
        mark = "+" if sign > 0 else "-"
        lines += [f"alter Vctl dc = {vctl + sign * DV_CTL:.6f}", "op", f"echo @ 0 vctl{mark}",
                  f"print {prints}", f"alter Vctl dc = {vctl:.6f}"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(env, ring, folder, code, vctl):
    log = ngspice(folder, "op.sp", op_deck(env, ring, code, vctl), [])
    found = printed_points(log)
    try:
        base = found[(0, "base")]
        ib = base["i(vib)"]
        r_ohm = 0.01 / -base["i(vr)"]
        dv_dvctl = {g: (found[(0, "vctl+")][f"v({g})"] - found[(0, "vctl-")][f"v({g})"])
                    / (2 * DV_CTL) for g in ring.biases}
    except KeyError as err:
        raise NoiseError(f"op.log: {err} was not printed") from None
    if not 5e-6 < ib < 500e-6:
        raise NoiseError(f"ib_ring = {ib:.3e} A is out of any sensible range")
    if not 100 < r_ohm < 1e6:
        raise NoiseError(f"lq_lpf's R = {r_ohm:.3e} ohm is out of any sensible range")
    return {"ib": ib, "r_ohm": r_ohm, "dv_dvctl": dv_dvctl,
            "biases": {g: base[f"v({g})"] for g in ring.biases}}


def free_runs(env, ring, folder, code, vctl, ib):
    """Two transients of three rings each: the control nudged, then ib nudged, each beside a
    nominal ring, so every difference shares its time steps."""
    t_stop, step = SETTLE + 20 / F_TARGET, 8e-12
    names = sorted(set(STAGES) | set(ring.biases) | set(ring.kicked))

    def run(tag, rings):
        saves = [f"v({n}_c0)" for n in names] + [f"v(n1_{t})" for t, _, _ in rings[1:]]
        saves += ["i(Vddr_c0)"]
        text = ring_deck(env, ring, f"ring free run {tag}", code, rings, t_stop, step, saves,
                         f"{tag}.dat")
        ngspice(folder, f"{tag}.sp", text, [f"{tag}.dat"])
        data = np.loadtxt(os.path.join(folder, f"{tag}.dat"), ndmin=2)
        if data.shape[1] != len(saves) + 1 or data[-1, 0] < 0.999 * t_stop:
            raise NoiseError(f"{tag}.dat: the run stopped early or lost a column")
        return data

    dib = DIB_SHARE * ib
    control, bias = parallel([
        lambda: run("free_vctl", [("c0", vctl, ib), ("c1", vctl + DV_CTL, ib),
                                  ("c2", vctl - DV_CTL, ib)]),
        lambda: run("free_ib", [("c0", vctl, ib), ("c1", vctl, ib + dib),
                                ("c2", vctl, ib - dib)])])
    level, start = env.vdd / 2, SETTLE
    f = {}
    for key, data in (("vctl", control), ("ib", bias)):
        t = data[:, 0]
        n0 = 1 + names.index(KICK_NODE)
        f[key] = [frequency(t, data[:, n0], level, start, t[-1])]
        f[key] += [frequency(t, data[:, k], level, start, t[-1])
                   for k in (len(names) + 1, len(names) + 2)]
    t = control[:, 0]
    waves = {n: control[:, 1 + k] for k, n in enumerate(names)}
    supply = -float(np.mean(control[t > start, 1 + len(names) + 2]))
    return {"f": f["vctl"][0], "kvco": (f["vctl"][1] - f["vctl"][2]) / (2 * DV_CTL),
            "kib": (f["ib"][1] - f["ib"][2]) / (2 * dib), "t": t, "waves": waves,
            "supply": supply, "start": start}


def kick_run(env, ring, folder, tag, code, vctl, ib, period, charge, nodes, offsets):
    """One transient: a quiet ring and, beside it, one ring for each node in nodes, kicked
    there once every KICK_GAP cycles, each kick moved on by an offset (cycles) so that together
    they span a cycle. Returns {node: (phases, rad/C)}."""
    t0 = SETTLE + 3 * period
    kicks = [t0 + (k * KICK_GAP + offset) * period for k, offset in enumerate(offsets)]
    peak, half = 2 * charge / KICK_WIDTH, KICK_WIDTH / 2
    points = ["0 0"] + [f"{t - half:.6e} 0 {t:.6e} {peak:.6e} {t + half:.6e} 0" for t in kicks]
    t_stop = kicks[-1] + (KICK_GAP + 0.5) * period
    tags = ["q"] + [f"k{k}" for k in range(len(nodes))]
    saves = [f"v({n}_{x})" for x in tags for n in STAGES]
    kick_lines = [f"Ikick_{x} 0 {node}_{x} PWL({' '.join(points)})"
                  for x, node in zip(tags[1:], nodes)]
    text = ring_deck(env, ring, f"ring kicks {tag}", code, [(x, vctl, ib) for x in tags],
                     t_stop, KICK_STEP, saves, f"{tag}.dat", kick_lines)
    ngspice(folder, f"{tag}.sp", text, [f"{tag}.dat"])
    data = np.loadtxt(os.path.join(folder, f"{tag}.dat"), ndmin=2)
    if data.shape[1] != 1 + len(saves) or data[-1, 0] < 0.999 * t_stop:
        raise NoiseError(f"{tag}.dat: the run stopped early or lost a column")
    first = STAGES.index(KICK_NODE)
    order = [first] + [k for k in range(len(STAGES)) if k != first]

    def waves(x):
        column = 1 + tags.index(x) * len(STAGES)
        return [data[:, column + k] for k in order]

    return {node: isf_samples(data[:, 0], waves(x), waves("q"), kicks, charge, period,
                              env.vdd / 2)
            for x, node in zip(tags[1:], nodes)}


def ring_states(free, code, vctl, vdd):
    """Node voltages at FROZEN phases of one cycle, phase 0 at KICK_NODE's rising crossing."""
    t, waves = free["t"], free["waves"]
    rises = crossings(t, waves[KICK_NODE], vdd / 2)
    rises = rises[rises > free["start"]]
    if len(rises) < 4:
        raise NoiseError("the ring does not run")
    period = float(np.mean(np.diff(rises)))
    fixed = {"en": vdd, "vctl": vctl}
    fixed.update({f"b{b}": vdd * ((code >> b) & 1) for b in range(6)})
    states = []
    for m in range(FROZEN):
        when = rises[-3] + m / FROZEN * period
        state = dict(fixed)
        state.update({n: float(np.interp(when, t, w)) for n, w in waves.items()})
        states.append(state)
    return states


def device_key(name):
    """The cell's device name inside a noise vector of the frozen deck ('...xf.NAME....')."""
    found = re.search(r"(?:^|\.)xf\.([^.]+)", name)
    return found.group(1) if found else None


def ring_frozen(env, ring, folder, states):
    """Each device of the kicked stage at the frozen phases: its current noise, and the
    currents into the stage's nodes with their slopes against the bias gates."""
    rails = ring.cell.ports[:2]
    devices, gates, _ = ring.groups[KICK_NODE]
    forced = list(rails) + list(ring.kicked)
    forced += [g for g in gates if g not in forced]
    points = []
    for state in states:
        try:
            points.append({n: state[n] for n in forced[2:]})
        except KeyError as err:
            raise NoiseError(f"lq_ring: no frozen value for node {err}") from None
    text = frozen_deck(env, "ring stage at frozen phases", ring.cell, devices, forced, points,
                       [ring.kicked] * len(points), ring.biases, "ring")
    log = ngspice(folder, "ring_frozen.sp", text, [])
    found = printed_points(log)
    noise, base, slope = [], [], []
    for k in range(len(points)):
        noise.append({})
        for node in ring.kicked:
            plot = next(iter(read_raw(os.path.join(folder, f"ring_{k}_{node}.raw")).values()))
            for name, parts in noise_parts(plot, lambda v: device_key(v) is not None).items():
                key = device_key(name)
                device = [d for d in devices if d.name.lower() == key]
                if not device:
                    raise NoiseError(f"ring_{k}_{node}.raw: {name} is no device of the stage")
                d = device[0]
                ends = (d.nodes[0], d.nodes[2]) if d.kind == "mos" else d.nodes[:2]
                home = ends[0] if ends[0] not in rails else ends[1]
                if home == node:
                    noise[k][d.name] = parts
        missing = [d.name for d in devices if d.name not in noise[k]]
        if missing:
            raise NoiseError(f"ring_frozen: no noise of {', '.join(missing)}")
        try:
            base.append({n: found[(k, "base")][f"i(vf_{n.lower()})"] for n in ring.kicked})
            slope.append({g: {n: (found[(k, g + "+")][f"i(vf_{n.lower()})"]
                                  - found[(k, g + "-")][f"i(vf_{n.lower()})"]) / (2 * DV_GATE)
                              for n in ring.kicked} for g in ring.biases})
        except KeyError as err:
            raise NoiseError(f"ring_frozen.log: point {k}: {err} was not printed") from None
    return noise, base, slope


def bias_deck(env, ring, code, vctl, weights):
    """lq_bias into the ring at its operating point (en high, so its gate filter is in place);
    the output w is the ring's frequency change from its bias gates, rad/s, weighted by the
    gates' sensitivities from the kicks. A twin ring fed by a noiseless copy of the same current
    gives the gain w2 per ampere entering a ring."""
    inner = ring.ports[len(RING_PORTS):]
    weighted = " + ".join(f"({weights[g]:.6e}) * v({g})" for g in ring.biases)
    twin = " + ".join(f"({weights[g]:.6e}) * v({g}_2)" for g in ring.biases)
    lines = [f"* lepus-quad noise: ring bias network and ib_ring", f".include {env.header}",
             f".include {env.netlist}", ring.probe, f"Vdd vdd 0 {env.vdd}",
             "xbias vdd 0 vdd ibcp ibring ibduty vpark 0 0 lq_bias",
             "Vcp ibcp 0 0.7", "Vdu ibduty 0 0.7", "Vib ibring ib 0",
             f"Vctl vctl 0 {vctl:.6f}"] + code_lines(env.vdd, code)
    lines += [f"xring vdd 0 vdd vctl ib b0 b1 b2 b3 b4 b5 osc {' '.join(inner)} lq_ring_probe",
              f"Bw w 0 V = {weighted}",
              "F2 vdd ib2 Vib 1", "Iinj 0 ib2 dc 0 ac 1",
              f"xring2 vdd 0 vdd vctl ib2 b0 b1 b2 b3 b4 b5 osc2 "
              f"{' '.join(n + '_2' for n in inner)} lq_ring_probe",
              f"Bw2 w2 0 V = {twin}"]
    lines += [".control", "set filetype=ascii", "set numdgt=12", "ac lin 1 1 1",
              "echo @ 0 gain", "print real(v(w2))",
              f"noise v(w) Iinj dec 10 {F_GRID[0]:g} {F_GRID[-1]:g} 1", "setplot noise1",
              "write bias.raw", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_phase_noise(gamma, devices, noise, f, rails, copies=len(STAGES)):
    """Free-running phase noise of the ring from its own devices, rad^2/Hz, one-sided.

    gamma: {node: rad/C at the frozen phases}; a device's noise current runs from its source to
    its drain, so it moves the phase by gamma(drain) - gamma(source). White: the mean of that
    squared times the white density. Flicker: each device's slow noise through the dc value of
    that times its noise's modulation. copies: stages alike to the kicked one."""
    total = np.zeros(len(f))
    for d in devices:
        drain, source = d.nodes[0], d.nodes[2] if d.kind == "mos" else d.nodes[1]
        g = 0.0
        for node, sign in ((drain, 1.0), (source, -1.0)):
            if node in gamma:
                g = g + sign * np.asarray(gamma[node])
            elif node not in rails:
                raise NoiseError(f"{d.name}: no sensitivity at its node {node}")
        white = np.array([point[d.name][0] for point in noise])
        flicker = np.array([point[d.name][1] for point in noise])
        g = np.broadcast_to(g, (len(noise),))[:, None]
        total += np.mean(g ** 2 * white, axis=0) + np.mean(g * np.sqrt(flicker), axis=0) ** 2
    return copies * total / (2 * math.pi * np.asarray(f)) ** 2


def gate_weights(gamma, slope, biases, copies=len(STAGES)):
    """Angular frequency change per volt on each bias gate: over the stage's nodes, the mean of
    gamma times the slope of the current into the node, rad/s/V."""
    return {g: copies * float(sum(np.mean(np.asarray(gamma[node])
                                          * np.array([point[g][node] for point in slope]))
                                  for node in gamma))
            for g in biases}


def ring_part(env, ring, folder, code, vctl, op):
    """Ring phase noise, ib_ring noise, kvco, kib and the ring's checks."""
    free = free_runs(env, ring, folder, code, vctl, op["ib"])
    period = 1 / free["f"]
    qmax = free["supply"] / (3 * free["f"])
    runs = min(RUNS_ISF, len(ring.kicked))
    offsets = [k / KICKS for k in range(KICKS)]
    jobs = [lambda r=r: kick_run(env, ring, folder, f"kicks{r}", code, vctl, op["ib"], period,
                                 KICK_SHARE * qmax, ring.kicked[r::runs], offsets)
            for r in range(runs)]
    states = ring_states(free, code, vctl, env.vdd)
    jobs.append(lambda: ring_frozen(env, ring, folder, states))
    results = parallel(jobs)
    samples = {}
    for result in results[:runs]:
        samples.update(result)
    noise, base, slope = results[runs]
    gamma = {node: periodic_resample(*samples[node], FROZEN) for node in ring.kicked}
    weights = gate_weights(gamma, slope, ring.biases)
    devices = ring.groups[KICK_NODE][0]
    local = ring_phase_noise(gamma, devices, noise, F_GRID, ring.cell.ports[:2])

    log = ngspice(folder, "bias.sp", bias_deck(env, ring, code, vctl, weights), ["bias.raw"])
    try:
        gain = printed_points(log)[(0, "gain")]["real(v(w2))"]
    except KeyError:
        raise NoiseError("bias.log: the ib gain was not printed") from None
    plot = next(iter(read_raw(os.path.join(folder, "bias.raw")).values()))
    own = noise_parts(plot, lambda name: ".xring." in name)
    twin = noise_parts(plot, lambda name: ".xring2." in name)
    leak = sum(w + fl for w, fl in twin.values())
    if np.any(leak > 1e-6 * sum(w + fl for w, fl in own.values())):
        raise NoiseError("bias.raw: the twin ring reaches the output")
    bias = noise_parts(plot, lambda name: ".xbias." in name)
    common = sum(w + fl for w, fl in own.values()) / (2 * math.pi * F_GRID) ** 2
    ib_sin = sum(w + fl for w, fl in bias.values()) / gain ** 2
    isf_kvco = sum(weights[g] * op["dv_dvctl"][g] for g in ring.biases) / (2 * math.pi)
    g_kick = gamma[KICK_NODE] * qmax
    return {
        "f_ring_hz": free["f"], "kvco_hz_v": free["kvco"], "kib_hz_a": free["kib"],
        "ring_sphi": local + common, "ring_local": local, "ring_common": common,
        "ib_sin": ib_sin, "gamma": gamma, "qmax": qmax, "weights": weights,
        "isf_kvco_ratio": isf_kvco / free["kvco"],
        "isf_kib_ratio": gain / (2 * math.pi) / free["kib"],
        "gamma_rms": float(np.sqrt(np.mean(g_kick ** 2))), "gamma_dc": float(np.mean(g_kick)),
        "node_charge": {n: float(np.mean([b[n] for b in base]) / free["f"]) for n in ring.kicked},
    }


# -----------------------------------------------------------------------------
# Reference and feedback edges
# -----------------------------------------------------------------------------
EDGE_PATHS = {
    "ref": [("lq_pfd", "ref", "refs")],
    "fb":  [("lq_div2", "i", "itap"), ("lq_ndiv", "ck", "fb"), ("lq_pfd", "fb", "fbs")],
}
NDIV_N      = 12
T_RELEASE   = 2e-9
CK_EDGE     = 30e-12
REF_EDGE    = 300e-12
R_REF       = 50.0
C_OBUF      = 5e-15              # one lq_obuf input on each div2 output


def gate_path(cell, start, end):
    """Nodes from start to end, each driven by a channel group gated by the one before."""
    rails = set(cell.ports[:2])
    drives = {}
    for node in cell.nodes() - rails:
        try:
            _, gates, _ = channel_group(cell, node, rails | {node})
        except NoiseError:
            continue
        for gate in gates:
            drives.setdefault(gate, set()).add(node)
    before, todo = {start: None}, [start]
    while todo:
        here = todo.pop(0)
        for node in sorted(drives.get(here, ())):
            if node not in before:
                before[node] = here
                todo.append(node)
    if end not in before:
        raise NoiseError(f"{cell.name}: no gate path from {start} to {end}")
    path = [end]
    while before[path[0]] != start:
        path.insert(0, before[path[0]])
    return path


@dataclass
class EdgeCell:
    cell:   Cell
    probe:  str
    ports:  list
    nodes:  list        # path nodes in this cell, in order
    groups: dict        # path node -> (devices, gates, inner)


def edge_cells(env):
    cells = {}
    for segments in EDGE_PATHS.values():
        for name, start, end in segments:
            if name not in cells:
                check_ports(env, (name,))
                cells[name] = EdgeCell(read_cell(env.netlist, name), "", [], [], {})
            entry = cells[name]
            rails = set(entry.cell.ports[:2])
            for node in gate_path(entry.cell, start, end):
                if node not in entry.nodes:
                    entry.nodes.append(node)
                    entry.groups[node] = channel_group(entry.cell, node, rails | {node})
    for entry in cells.values():
        wanted = set(entry.nodes)
        for devices, gates, _ in entry.groups.values():
            wanted |= set(gates)
        wanted -= set(entry.cell.ports)
        entry.probe, entry.ports = probe_cell(entry.cell, sorted(wanted))
    return cells


def edge_deck(env, cells):
    """The reference through 50 ohm with 300 ps edges, and an ideal ring clock into lq_div2,
    lq_ndiv (N = 12) and lq_pfd."""
    vdd, t_ref = env.vdd, 1 / FREF
    t_ck = 1 / (2 * NDIV_N * FREF)
    first_ref = T_RELEASE + (2 * NDIV_N - 1) * t_ck
    probes = {}
    for name, entry in cells.items():
        extra = entry.ports[len(CELL_PORTS[name]):]
        probes[name] = " ".join(f"{name}_{n}" for n in extra)
    n_bits = [vdd * ((NDIV_N >> b) & 1) for b in range(4)]
    lines = [f"* lepus-quad noise: reference and feedback edges", f".include {env.header}",
             f".include {env.netlist}"] + [e.probe for e in cells.values()]
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vrst rstb 0 PWL(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 20e-12:.4e} {vdd})",
              f"Vref refsrc 0 PULSE(0 {vdd} {first_ref:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
              f"{t_ref / 2 - REF_EDGE:.6e} {t_ref:.6e})",
              f"Rref refsrc ref {R_REF:g}",
              f"Vck ck 0 PULSE(0 {vdd} {t_ck / 2:.6e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
              f"{t_ck / 2 - CK_EDGE:.6e} {t_ck:.6e})",
              f"Vckb ckb 0 PULSE({vdd} 0 {t_ck / 2:.6e} {CK_EDGE:.3e} {CK_EDGE:.3e} "
              f"{t_ck / 2 - CK_EDGE:.6e} {t_ck:.6e})"]
    lines += [f"Vn{b} nb{b} 0 {n_bits[b]:g}" for b in range(4)]
    lines += [f"xdiv vdd 0 ck ckb rstb i ib q qb itap {probes['lq_div2']} lq_div2_probe",
              f"xndiv vdd 0 itap nb0 nb1 nb2 nb3 rstb fb {probes['lq_ndiv']} lq_ndiv_probe",
              f"xpfd vdd 0 rstb ref fb up upb dn dnb wide {probes['lq_pfd']} lq_pfd_probe"]
    lines += [f"Co{n} {n} 0 {C_OBUF:g}" for n in ("i", "ib", "q", "qb")]
    lines += [f"Cp{n} {n} 0 {C_PUMP_IN:g}" for n in ("up", "upb", "dn", "dnb")]
    return lines, first_ref


def edge_nets(cells):
    """Top-level net of every node the edge analysis reads: {(cell, node): net}."""
    top = {"lq_pfd": {"ref": "ref", "fb": "fb", "up": "up", "dn": "dn"},
           "lq_div2": {"i": "i", "itap": "itap"},
           "lq_ndiv": {"ck": "itap", "fb": "fb"}}
    nets = {}
    for name, entry in cells.items():
        extra = entry.ports[len(CELL_PORTS[name]):]
        wanted = set(entry.nodes)
        for devices, gates, _ in entry.groups.values():
            wanted |= set(gates)
        for node in sorted(wanted - set(entry.cell.ports[:2])):
            if node in extra:
                nets[(name, node)] = f"{name}_{node}"
            elif node in top[name]:
                nets[(name, node)] = top[name][node]
            elif node in entry.cell.ports:
                port = CELL_PORTS[name][entry.cell.ports.index(node)]
                if port not in ("rstb", "n0", "n1", "n2", "n3"):
                    raise NoiseError(f"{name}: path gate {node} is a port this deck does not read")
                nets[(name, node)] = "rstb" if port == "rstb" else f"nb{port[1]}"
            else:
                raise NoiseError(f"{name}: node {node} is neither probed nor a port")
    return nets


def transition(t, v, when, vdd):
    """Rising or falling crossing of vdd/2 nearest 'when', and the time since the wave left its
    rail (10 % of the swing): (t_cross, rising, t_travel)."""
    best = None
    for rising in (True, False):
        for edge in crossings(t, v, vdd / 2, rising):
            if best is None or abs(edge - when) < abs(best[0] - when):
                best = (edge, rising)
    if best is None:
        raise NoiseError("a path node never crosses mid-supply")
    edge, rising = best
    mask = (t < edge) & ((v < 0.1 * vdd) if rising else (v > 0.9 * vdd))
    if not np.any(mask):
        raise NoiseError("a path node starts its edge before the run")
    return edge, rising, edge - t[mask][-1]


def edge_timing(white, flicker, current, travel):
    """Timing noise of one edge: the node's current noise integrated on its capacitance over
    the travel from its rail to mid-supply, over the edge's slope (its current over that
    capacitance). Returns (variance of the white part, s^2; flicker density, s^2/Hz)."""
    if current <= 0 or travel <= 0:
        raise NoiseError("an edge without drive current or travel time")
    return white * travel / (2 * current ** 2), flicker * (travel / current) ** 2


def sampled_phase(variance, flicker, fref=FREF):
    """One-sided phase density at the reference of one edge a period with a white timing
    variance and a slow timing density, rad^2/Hz."""
    return (2 * math.pi * fref) ** 2 * (2 * variance / fref + np.asarray(flicker))


def overlap(t, up, dn, level):
    """Time both pump switches are on in the last reference cycle: the shorter of the last
    whole up and dn pulses."""
    widths = []
    for name, wave in (("up", up), ("dn", dn)):
        rises = crossings(t, wave, level)
        falls = crossings(t, wave, level, rising=False)
        later = falls[falls > rises[-1]] if len(rises) else []
        if len(later) == 0:
            raise NoiseError(f"no whole {name} pulse in the last reference cycle")
        widths.append(later[0] - rises[-1])
    return min(widths)


def edges_part(env, cells, folder):
    """Phase noise of the reference and feedback edges at the PFD's flops, referred to the
    reference, and the pump's on-time in lock (the shorter of up and dn)."""
    vdd = env.vdd
    body, first_ref = edge_deck(env, cells)
    t_stop = first_ref + 2.3 / FREF
    nets = edge_nets(cells)
    names = sorted(set(nets.values()) | {"up", "dn"})
    body += [".options method=trap", ".control", "set wr_singlescale",
             f"tran 2p {t_stop:.6e} 0 10p",
             f"wrdata edges.dat {' '.join(f'v({n})' for n in names)}", "quit 0", ".endc", ".end"]
    ngspice(folder, "edges.sp", "\n".join(body) + "\n", ["edges.dat"])
    data = np.loadtxt(os.path.join(folder, "edges.dat"), ndmin=2)
    if data.shape[1] != len(names) + 1 or data[-1, 0] < 0.999 * t_stop:
        raise NoiseError("edges.dat: the run stopped early or lost a column")
    t = data[:, 0]
    wave = {n: data[:, 1 + k] for k, n in enumerate(names)}

    on_time = overlap(t, wave["up"], wave["dn"], vdd / 2)

    points = {name: [] for name in cells}
    for path, segments in EDGE_PATHS.items():
        chain = [(name, node) for name, start, end in segments
                 for node in gate_path(cells[name].cell, start, end)]
        last = crossings(t, wave[nets[chain[-1]]], vdd / 2)
        if len(last) == 0:
            raise NoiseError(f"the {path} path's last node never rises")
        when = last[-1]
        for name, node in reversed(chain):
            edge, _, travel = transition(t, wave[nets[(name, node)]], when, vdd)
            if edge > when + 1e-15:
                raise NoiseError(f"{name} {node}: its edge comes after the next stage's")
            point = {n: float(np.interp(edge, t, wave[net]))
                     for (cell, n), net in nets.items() if cell == name}
            point[node] = vdd / 2
            points[name].append((path, node, travel, point))
            when = edge

    variance, slow = {"ref": 0.0, "fb": 0.0}, {"ref": 0.0, "fb": 0.0}
    detail = {}
    for name, entry in cells.items():
        if not points[name]:
            continue
        rails = entry.cell.ports[:2]
        devices = []
        for group, _, _ in entry.groups.values():
            devices += [d for d in group if d not in devices]
        forced = list(rails) + sorted(points[name][0][3])
        series = {"ref": R_REF} if name == "lq_pfd" else {}
        text = frozen_deck(env, f"{name} edges at mid-supply", entry.cell, devices, forced,
                           [p[3] for p in points[name]], [[p[1]] for p in points[name]], [],
                           f"edge_{name}", series)
        found = printed_points(ngspice(folder, f"edge_{name}.sp", text, []))
        for k, (path, node, travel, _) in enumerate(points[name]):
            plot = next(iter(read_raw(os.path.join(folder, f"edge_{name}_{k}_{node}.raw"))
                             .values()))
            parts = noise_parts(plot, lambda v: "rnoise_in" not in v)
            white = float(np.mean(sum(w for w, _ in parts.values())))
            flicker = sum(fl for _, fl in parts.values())
            try:
                current = abs(found[(k, "base")][f"i(vf_{node.lower()})"])
            except KeyError:
                raise NoiseError(f"edge_{name}.log: no current at {node}") from None
            var, fl = edge_timing(white, flicker, current, travel)
            variance[path] += var
            slow[path] = slow[path] + fl
            detail[f"{name}.{node}"] = math.sqrt(var)
    sphi = sampled_phase(variance["ref"] + variance["fb"], slow["ref"] + slow["fb"])
    return {"ref_div_sphi": sphi, "on_time": on_time, "edge_jitter": detail,
            "ref_jitter": math.sqrt(variance["ref"]), "fb_jitter": math.sqrt(variance["fb"])}


# -----------------------------------------------------------------------------
# Pump
# -----------------------------------------------------------------------------
def pump_deck(env, vctl):
    """lq_cp with its bias at the lock control, both switch pairs on, then both off; the output
    is the current into the control node."""
    vdd = env.vdd
    trims = " ".join(f"t{b}" for b in range(4))
    lines = [f"* lepus-quad noise: pump output", f".include {env.header}",
             f".include {env.netlist}", f"Vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd ibcp ibring ibduty vpark 0 0 lq_bias",
             "Vri ibring 0 0.7", "Vdu ibduty 0 0.7",
             f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0", "Vpark park 0 0"]
    lines += [f"Vt{b} t{b} 0 {vdd * ((ITRIM >> b) & 1):g}" for b in range(4)]
    lines += [f"xcp vdd 0 up upb dn dnb ibcp {trims} park vpark vctl vc1 lq_cp",
              f"Vctl vctl 0 {vctl:.6f}", f"Vc1 vc1 0 {vctl:.6f}", "Hout out 0 Vctl 1",
              "Vnoise_in nin 0 dc 0 ac 1", "Rnoise_in nin 0 1"]
    noise = f"noise v(out) Vnoise_in dec 10 {F_GRID[0]:g} {F_GRID[-1]:g} 1"
    lines += [".control", "set filetype=ascii",
              noise, "setplot noise1", "write cp_on.raw", "destroy all",
              "alter Vup dc = 0", f"alter Vupb dc = {vdd}", "alter Vdn dc = 0",
              f"alter Vdnb dc = {vdd}",
              noise, "setplot noise1", "write cp_off.raw", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_part(env, folder, vctl):
    """Output current noise with the switches on and off: ((white, flicker), (white, flicker))."""
    ngspice(folder, "cp.sp", pump_deck(env, vctl), ["cp_on.raw", "cp_off.raw"])
    densities = []
    for name in ("cp_on.raw", "cp_off.raw"):
        plot = next(iter(read_raw(os.path.join(folder, name)).values()))
        parts = noise_parts(plot, lambda v: "rnoise_in" not in v)
        densities.append((sum(w for w, _ in parts.values()), sum(fl for _, fl in parts.values())))
    return densities


def pump_in_lock(on, off, duty):
    """Cycle-averaged output noise: white noise gated on for a share duty of the period keeps
    that share of its density; a slow current error acts only in the window, so its charge,
    and the density's square root, scale with the share."""
    if not 0 < duty < 1:
        raise NoiseError(f"pump on-share {duty:.3g} lies outside 0..1")
    return duty * on[0] + duty ** 2 * on[1] + (1 - duty) * (off[0] + off[1])


# -----------------------------------------------------------------------------
# Characterisation
# -----------------------------------------------------------------------------
NOISE_COLUMNS = ("f_hz", "ring_sphi_rad2_hz", "ib_ring_sin_a2_hz", "cp_sin_a2_hz",
                 "ref_div_sphi_rad2_hz")
NOISE_PARAMS  = ("kvco_hz_v", "kib_hz_a", "f_ring_hz", "r_ohm", "temp_k")
RING_PARTS    = ("f_hz", "stage_sphi_rad2_hz", "bias_network_sphi_rad2_hz")


def write_tables(folder, columns, params):
    with open(os.path.join(folder, "noise.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(NOISE_COLUMNS)
        for row in zip(*(columns[name] for name in NOISE_COLUMNS)):
            writer.writerow([f"{value:.6e}" for value in row])
    with open(os.path.join(folder, "noise_params.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("name", "value"))
        for name, value in params.items():
            writer.writerow((name, f"{value:.9e}"))


def read_tables(folder):
    """noise.csv and noise_params.csv as written here; raises on a missing or garbled file."""
    try:
        with open(os.path.join(folder, "noise.csv")) as handle:
            rows = list(csv.reader(handle))
        with open(os.path.join(folder, "noise_params.csv")) as handle:
            pairs = list(csv.reader(handle))
        if tuple(rows[0]) != NOISE_COLUMNS or len(rows) < 5:
            raise ValueError("noise.csv: wrong header or too few rows")
        columns = {name: np.array([float(r[k]) for r in rows[1:]])
                   for k, name in enumerate(NOISE_COLUMNS)}
        params = {name: float(value) for name, value in pairs[1:]}
        missing = [n for n in NOISE_PARAMS if n not in params]
        if missing:
            raise ValueError(f"noise_params.csv lacks {', '.join(missing)}")
    except (OSError, IndexError, ValueError) as err:
        raise NoiseError(f"{folder}: {err}") from None
    return columns, params


def characterise(env, folder, code, vctl, processes=PROCESSES):
    """Noise sources at one corner, ring code and control: writes noise.csv and
    noise_params.csv in folder, returns the figures; raises NoiseError with the cause."""
    if not 1 <= processes <= PROCESSES:
        raise NoiseError(f"processes = {processes}: 1 to {PROCESSES}")
    SLOTS[0] = threading.BoundedSemaphore(processes)
    os.makedirs(folder, exist_ok=True)
    benchenv.spiceinit(folder)
    for name in ("noise.csv", "noise_params.csv", "ring_parts.csv"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    ring = ring_cell(env)
    cells = edge_cells(env)
    check_ports(env, ("lq_cp",))
    op = operating_point(env, ring, folder, code, vctl)
    ring_result, (edges, pump) = parallel([
        lambda: ring_part(env, ring, folder, code, vctl, op),
        lambda: (edges_part(env, cells, folder), pump_part(env, folder, vctl))])
    duty = edges["on_time"] * FREF
    cp = pump_in_lock(pump[0], pump[1], duty)
    columns = {"f_hz": F_GRID, "ring_sphi_rad2_hz": ring_result["ring_sphi"],
               "ib_ring_sin_a2_hz": ring_result["ib_sin"], "cp_sin_a2_hz": cp,
               "ref_div_sphi_rad2_hz": edges["ref_div_sphi"]}
    for name, values in columns.items():
        if len(values) != len(F_GRID) or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"{name}: not a finite, non-negative density on the grid")
    params = {"kvco_hz_v": ring_result["kvco_hz_v"], "kib_hz_a": ring_result["kib_hz_a"],
              "f_ring_hz": ring_result["f_ring_hz"], "r_ohm": op["r_ohm"],
              "temp_k": env.temp + 273.15}
    write_tables(folder, columns, params)
    with open(os.path.join(folder, "ring_parts.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(RING_PARTS)
        for row in zip(F_GRID, ring_result["ring_local"], ring_result["ring_common"]):
            writer.writerow([f"{value:.6e}" for value in row])
    at_1mhz = int(np.argmin(np.abs(F_GRID - 1e6)))
    return {
        "f_ring_mhz":          ring_result["f_ring_hz"] / 1e6,
        "kvco_mhz_v":          ring_result["kvco_hz_v"] / 1e6,
        "kappa_pct_v":         100 * ring_result["kvco_hz_v"] / ring_result["f_ring_hz"],
        "kib_pct_pct":         ring_result["kib_hz_a"] * op["ib"] / ring_result["f_ring_hz"],
        "ib_ring_ua":          op["ib"] * 1e6,
        "r_kohm":              op["r_ohm"] / 1e3,
        "isf_rms":             ring_result["gamma_rms"],
        "isf_dc":              ring_result["gamma_dc"],
        "isf_kvco_ratio":      ring_result["isf_kvco_ratio"],
        "isf_kib_ratio":       ring_result["isf_kib_ratio"],
        "ring_local_dbc_1mhz": 10 * math.log10(ring_result["ring_local"][at_1mhz] / 2),
        "ring_bias_dbc_1mhz":  10 * math.log10(ring_result["ring_common"][at_1mhz] / 2),
        "ib_ring_pa_1mhz":     math.sqrt(ring_result["ib_sin"][at_1mhz]) * 1e12,
        "cp_on_pa_1mhz":       math.sqrt(pump[0][0][at_1mhz] + pump[0][1][at_1mhz]) * 1e12,
        "cp_lock_pa_1mhz":     math.sqrt(cp[at_1mhz]) * 1e12,
        "cp_on_ps":            edges["on_time"] * 1e12,
        "ref_edge_fs":         edges["ref_jitter"] * 1e15,
        "fb_edge_fs":          edges["fb_jitter"] * 1e15,
    }


# -----------------------------------------------------------------------------
# Lock point and a nominal loop
# -----------------------------------------------------------------------------
LOOP_C1      = 35e-12             # first-cut filter of the plan
LOOP_C2      = 1.2e-12
LOOP_BW      = 3e6                # closed-loop -3 dB bandwidth of the nominal loop
JITTER_BAND  = (10e3, 25e6)
SOURCES      = ("ring", "bias", "cp", "r", "ref_div")
SEARCH_TRIES = 6


def ring_frequency(env, ring, folder, code, vctl, ib):
    """One ring alone at a code and control, Hz."""
    tag = f"f_{code}_{round(vctl * 1e4)}"
    t_stop = SETTLE + 12 / F_TARGET
    text = ring_deck(env, ring, f"ring at code {code}, {vctl:.4f} V", code, [("c0", vctl, ib)],
                     t_stop, 8e-12, [f"v({KICK_NODE}_c0)"], f"{tag}.dat")
    ngspice(folder, f"{tag}.sp", text, [f"{tag}.dat"])
    data = np.loadtxt(os.path.join(folder, f"{tag}.dat"), ndmin=2)
    return frequency(data[:, 0], data[:, 1], env.vdd / 2, SETTLE, data[-1, 0])


def lock_point(env, folder):
    """The band search's code (nearest F_TARGET at vdd/2) and the control that puts the ring
    on F_TARGET there: (code, vctl, f)."""
    os.makedirs(folder, exist_ok=True)
    ring = ring_cell(env)
    park = env.vdd / 2
    ib = operating_point(env, ring, folder, 32, park)["ib"]
    f = {}

    def at(code, vctl):
        if (code, vctl) not in f:
            f[(code, vctl)] = ring_frequency(env, ring, folder, code, vctl, ib)
        return f[(code, vctl)]

    code = 0
    for bit in range(5, -1, -1):
        if at(code | 1 << bit, park) <= F_TARGET:
            code |= 1 << bit
    if code < 63 and abs(at(code + 1, park) - F_TARGET) < abs(at(code, park) - F_TARGET):
        code += 1
    v0, v1 = park, park + (0.1 if at(code, park) < F_TARGET else -0.1)
    for _ in range(SEARCH_TRIES):
        f0, f1 = at(code, v0), at(code, v1)
        if f1 == f0:
            raise NoiseError(f"code {code}: the ring does not follow its control")
        v0, v1 = v1, v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not 0.3 < v1 < 1.5:
            raise NoiseError(f"code {code}: {F_TARGET / 1e6:.0f} MHz needs vctl = {v1:.3f} V")
        if abs(at(code, v1) - F_TARGET) < 1e-4 * F_TARGET:
            return code, v1, at(code, v1)
    raise NoiseError(f"code {code}: no control within {SEARCH_TRIES} tries")


def log_interp(f_new, f, y):
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(y, 1e-300))))


def nominal_jitter(folder, bandwidth=LOOP_BW):
    """rms time jitter by source through a continuous loop with the plan's first-cut filter,
    its pump current set for the closed-loop bandwidth: {source: s}, and that current."""
    columns, params = read_tables(folder)
    kvco, kib, f_ring = params["kvco_hz_v"], params["kib_hz_a"], params["f_ring_hz"]
    r, temp = params["r_ohm"], params["temp_k"]
    n = f_ring / FREF

    def gain(f, icp):
        s = 2j * math.pi * f
        z = (1 + s * r * LOOP_C1) / (s * (LOOP_C1 + LOOP_C2)
                                     * (1 + s * r * LOOP_C1 * LOOP_C2 / (LOOP_C1 + LOOP_C2)))
        return icp * z * kvco / (s * n), z

    low, high = 1e-7, 1e-2
    for _ in range(60):
        icp = math.sqrt(low * high)
        g, _ = gain(bandwidth, icp)
        if abs(g / (1 + g)) < 1 / math.sqrt(2):
            low = icp
        else:
            high = icp
    f = np.geomspace(*JITTER_BAND, 4000)
    s = 2j * math.pi * f
    g, z = gain(f, icp)
    error, through = np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2
    to_phase = np.abs(2 * math.pi * kvco / s) ** 2
    divider = np.abs((1 / (s * LOOP_C2)) / (r + 1 / (s * LOOP_C1) + 1 / (s * LOOP_C2))) ** 2
    density = {
        "ring":    log_interp(f, columns["f_hz"], columns["ring_sphi_rad2_hz"]) * error,
        "bias":    kib ** 2 * log_interp(f, columns["f_hz"], columns["ib_ring_sin_a2_hz"])
                   / f ** 2 * error,
        "cp":      log_interp(f, columns["f_hz"], columns["cp_sin_a2_hz"]) * np.abs(z) ** 2
                   * to_phase * error,
        "r":       4 * BOLTZMANN * temp * r * divider * to_phase * error,
        "ref_div": log_interp(f, columns["f_hz"], columns["ref_div_sphi_rad2_hz"]) * n ** 2
                   * through,
    }
    trapezoid = getattr(np, "trapezoid", None) or np.trapz
    jitter = {name: math.sqrt(trapezoid(d, f)) / (2 * math.pi * f_ring)
              for name, d in density.items()}
    jitter["total"] = math.sqrt(sum(jitter[name] ** 2 for name in SOURCES))
    parts = os.path.join(folder, "ring_parts.csv")
    if os.path.exists(parts):
        try:
            table = np.loadtxt(parts, delimiter=",", skiprows=1, ndmin=2)
            if table.shape[1] != len(RING_PARTS):
                raise ValueError(f"{table.shape[1]} columns")
        except ValueError as err:
            raise NoiseError(f"{parts}: unreadable ({err})") from None
        for k, name in ((1, "ring_stage"), (2, "ring_network")):
            density = log_interp(f, table[:, 0], table[:, k]) * error
            jitter[name] = math.sqrt(trapezoid(density, f)) / (2 * math.pi * f_ring)
    return jitter, icp


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="noise sources at the lock point of this corner")
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help=f"ngspice processes at once, 1 to {PROCESSES}")
    args = parser.parse_args()
    start = time.time()
    env = benchenv.read("noise")
    try:
        SLOTS[0] = threading.BoundedSemaphore(args.processes)
        code, vctl, f_search = lock_point(env, env.path("search"))
        t_char = time.time()
        figures = characterise(env, env.folder, code, vctl, args.processes)
        char_min = (time.time() - t_char) / 60
        jitter, icp = nominal_jitter(env.folder)
    except NoiseError as err:
        benchenv.fail("noise", str(err))
    print("noise: phase noise and jitter are estimates from simulated sensitivities and "
          "device noise; the jitter lines use a nominal continuous loop, not the model")
    print(f"lock_code = {code}")
    print(f"lock_vctl_v = {vctl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"nominal_icp_ua = {icp * 1e6:.4g}")
    for name, value in jitter.items():
        print(f"nominal_jitter_{name}_ps = {value * 1e12:.4g}")
    print(f"char_min = {char_min:.3g}")
    print(f"sim_min = {(time.time() - start) / 60:.3g}")


if __name__ == "__main__":
    main()
