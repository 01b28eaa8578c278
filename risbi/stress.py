"""Voltages across every MOS of a flattened deck over a transient, held against the kit's rating."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MOS_MODELS = frozenset({"sg13_hv_nmos", "sg13_hv_pmos"})
GROUND = frozenset({"0", "gnd"})

# Gate, source and drain from the model header and the Process Specification (sections 2.4 and 2.5). A
# voltage counts once it exceeds the rating by more than ngspice's absolute voltage tolerance (vntol, 1 uV),
# since a device across the whole supply at typical reads up to 3.3000001 V.
RATING_V = 3.3
RESOLUTION_V = 1e-6

# A device is off while its gate is less than OFF_VGS_V beyond its source towards conduction, the source
# being whichever of its two channel terminals is lower (NMOS) or higher (PMOS) at that moment. 0.75 V lies
# just above the highest zero-bias threshold of the kit's hv models at any corner from 0 to 70 C (ss, 0 C:
# 0.69 V for the NMOS at W/L 1/0.6 and 0.74 V for the PMOS at 1/0.5, at 100 nA W/L with 0.1 V drain to
# source). Near threshold a device so counts as off, and only then is its gate to bulk counted.
OFF_VGS_V = 0.75

KINDS = ("gate-source", "gate-drain", "drain-source", "gate-bulk")

# Parts of the stress bench's record. Each edge counts with the level that en is driven to.
STATES = ("standby", "enable edge", "settled", "disable edge")
GROUPS = {"off": ("standby", "disable edge"), "on": ("enable edge", "settled")}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nmos(self):
        return self.model == "sg13_hv_nmos"


@dataclass(frozen=True)
class Peak:
    """The largest voltage of one kind across a device within a window, signed as gate minus source,
    gate minus drain, drain minus source or gate minus bulk, and its time."""
    device: Device
    kind: str
    volts: float
    time: float


def figure_name(words):
    """A state or kind as a figure names it (enable edge: enable_edge)."""
    return words.replace(" ", "_").replace("-", "_")


# Netlist text

def logical_lines(path, seen=None):
    """The file's lines with continuations joined and .include files read in place.

    .lib sections are the kit's models and are not read, so the kit's own subcircuits stay leaves.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.exists():
        raise FileNotFoundError(f"no netlist {path}")
    return text_lines(path.read_text(errors="replace"), path.parent, seen)


def text_lines(text, folder, seen=None):
    """As logical_lines, for deck text whose relative includes start from folder."""
    seen = set() if seen is None else seen
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)

    result, in_control = [], False
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif in_control or not line or line.startswith("*"):
            continue
        elif lowered.startswith(".include"):
            target = Path(line.split(None, 1)[1].strip().strip("\"'"))
            result += logical_lines(target if target.is_absolute() else Path(folder) / target, seen)
        else:
            result.append(re.sub(r"\s*;.*$", "", line))
    return result


def _instance(words):
    """Nodes and subcircuit of an x line: the subcircuit is the last word without '='."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def flatten(lines):
    """Every kit MOS under the deck's top level, with its nodes named as ngspice saves them."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
            subcircuits[current[0]] = current
        elif first == ".ends":
            current = None
        elif first.startswith("x"):
            (current[2] if current else top).append(words)

    devices = []

    def expand(instances, prefix, mapping, depth):
        if depth > 20:
            raise ValueError("subcircuits nest more than 20 deep; the netlist may call itself")
        for words in instances:
            nodes, model = _instance(words)
            name = prefix + words[0].lower()
            named = [mapping.get(node, node if node in GROUND or not prefix else f"{prefix}{node}") for node in nodes]
            if model in MOS_MODELS:
                if len(named) != 4:
                    raise ValueError(f"{name} has {len(named)} nodes, not drain, gate, source and bulk")
                devices.append(Device(name, model, *named))
            elif model in subcircuits:
                _, ports, body = subcircuits[model]
                if len(ports) != len(named):
                    raise ValueError(f"{name} gives {len(named)} nodes to {model}, which has {len(ports)} ports")
                expand(body, name + ".", dict(zip(ports, named)), depth + 1)

    expand(top, "", {}, 0)
    return devices


def nodes(devices):
    """The nodes that the devices' voltages need, ground left out."""
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
                  - GROUND)


# Voltages

def node_voltage(values, node, points):
    if node in GROUND:
        return np.zeros(points)
    for key in (f"v({node})", node):
        if key in values:
            return np.asarray(values[key], dtype=float)
    raise KeyError(f"no voltage saved for node {node}")


def peaks(devices, time, values, start, stop, off_vgs=OFF_VGS_V):
    """Every device's largest voltage of each kind at the points after start up to stop. Gate to bulk counts
    only where the device is off."""
    time = np.asarray(time, dtype=float)
    inside = (time > start) & (time <= stop)
    if not inside.any():
        raise ValueError(f"no time point from {start:g} to {stop:g} s")
    moments = time[inside]

    result = []
    for device in devices:
        drain, gate, source, bulk = (node_voltage(values, node, time.size)[inside]
                                     for node in (device.drain, device.gate, device.source, device.bulk))
        pairs = {"gate-source": gate - source, "gate-drain": gate - drain, "drain-source": drain - source}
        if device.nmos:
            off = np.maximum(pairs["gate-source"], pairs["gate-drain"]) < off_vgs
        else:
            off = np.minimum(pairs["gate-source"], pairs["gate-drain"]) > -off_vgs
        pairs["gate-bulk"] = np.where(off, gate - bulk, 0.0)
        for kind in KINDS:
            index = int(np.argmax(np.abs(pairs[kind])))
            result.append(Peak(device, kind, float(pairs[kind][index]), float(moments[index])))
    return result


def exceeds(volts, limit=RATING_V):
    return abs(volts) > limit + RESOLUTION_V


def over(peak_list, limit=RATING_V):
    """The peaks over limit, largest first."""
    return sorted((peak for peak in peak_list if exceeds(peak.volts, limit)),
                  key=lambda peak: (-abs(peak.volts), peak.device.name, peak.kind))
