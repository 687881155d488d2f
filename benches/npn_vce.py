"""Largest collector-emitter voltage of every npn13G2 in a bench's netlist, from the node voltages that the deck
wrote. The kit's npn13G2 card rates VCE at 1.6 V (vce_max); its open-base breakdown is what limits a device
whose base sits on a high impedance.

The devices come from the netlist that ngspice ran (run.sp in the run folder and the files it includes), flattened
by ngspice's own naming: a node inside instance xdut of a subcircuit whose instance xbody holds node n is
xdut.xbody.n, and ground is 0. The deck writes the collector and emitter nodes that it knows of (npn_nodes.sp)
into npn_*.dat files with a header line of vector names; a device whose node is not there fails the reading
rather than being left out.
"""

import math
import re
from pathlib import Path

import numpy as np

DEVICE = "npn13g2"
GROUND = {"0", "gnd"}


class VceError(Exception):
    pass


def _logical_lines(path, seen=None):
    """The circuit lines of a SPICE file: '+' continuations joined, comments and control sections dropped, .include
    files read in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise VceError(f"{path} includes itself")
    if not path.is_file():
        raise VceError(f"no netlist {path}")
    seen = seen | {path}
    lines = []
    control = False
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # the control section is ngspice's script, not circuit
        if stripped.lower().startswith(".control"):
            control = True
            continue
        if stripped.lower().startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise VceError(f"{path}: a continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
            continue
        words = stripped.split()
        if words[0].lower() in (".include", ".inc"):
            name = words[1].strip("'\"")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            lines.extend(_logical_lines(target, seen))
            continue
        lines.append(stripped)
    return lines


def _instance(words):
    """Nodes and subcircuit name of an X line; parameters (name=value) come after the name."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise VceError(f"instance '{' '.join(words)}' names no nodes and subcircuit")
    return [word.lower() for word in plain[:-1]], plain[-1].lower()


def npn_devices(netlist):
    """(instance path, collector, emitter) of every npn13G2 in a netlist, with ngspice's flattened node names.
    The kit's own subcircuits are not in the file (they come from .lib), so npn13G2 is taken as a leaf."""
    subckts = {}
    top = []
    current = None
    for line in _logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise VceError(f"subcircuit {current[0]} is not ended before {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise VceError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            (current[2] if current is not None else top).append(words)
    if current is not None:
        raise VceError(f"subcircuit {current[0]} is never ended")

    devices = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise VceError("subcircuits nest deeper than 20 levels")
        for words in instances:
            nodes, name = _instance(words)
            path = prefix + words[0].lower()
            outer = [node if node in GROUND else mapping.get(node, prefix + node) for node in nodes]
            if name == DEVICE:
                if len(outer) != 4:
                    raise VceError(f"{path} gives npn13G2 {len(outer)} nodes, not c b e bn")
                devices.append((path, outer[0], outer[2]))
            elif name in subckts:
                ports, body = subckts[name]
                if len(ports) != len(outer):
                    raise VceError(f"{path} gives {name} {len(outer)} nodes for {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, outer)), depth + 1)

    walk(top, "", {}, 0)
    return devices


def read_named(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name (v(...) unwrapped)."""
    path = Path(path)
    if not path.is_file():
        raise VceError(f"no node file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise VceError(f"{path} holds no data rows")
    names = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise VceError(f"{path} does not parse: {error}") from None
    if table.shape[1] != len(names):
        raise VceError(f"{path} names {len(names)} columns but holds {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise VceError(f"{path} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if match:
            columns[match.group(1)] = table[:, index]
    return columns


def largest_vce(devices, files):
    """Largest VCE of any device over every point of every file, with the device and file where it occurs."""
    if not devices:
        raise VceError("the netlist holds no npn13G2")
    if not files:
        raise VceError("no node files to read")
    worst = (-math.inf, None, None)
    for path in files:
        columns = read_named(path)
        length = len(next(iter(columns.values()))) if columns else 0

        def voltage(node, device):
            if node in GROUND:
                return np.zeros(length)
            if node not in columns:
                raise VceError(f"{Path(path).name} holds no v({node}), a terminal of {device}")
            return columns[node]

        for device, collector, emitter in devices:
            vce = float(np.max(voltage(collector, device) - voltage(emitter, device)))
            if vce > worst[0]:
                worst = (vce, device, Path(path).name)
    return worst


def folder_vce(folder, names):
    """Largest VCE of the npn13G2 of a run folder's netlist over the named node files of that folder."""
    folder = Path(folder)
    return largest_vce(npn_devices(folder / "run.sp"), [folder / name for name in names])
