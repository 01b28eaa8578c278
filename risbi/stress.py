"""Voltages across every MOS of a flattened deck, held against the kit's rating."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = frozenset({"sg13_hv_nmos", "sg13_hv_pmos"})
GROUND = frozenset({"0", "gnd"})


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Stress:
    device: Device
    vgs: float
    vgd: float
    vds: float

    @property
    def worst(self):
        return max(abs(self.vgs), abs(self.vgd), abs(self.vds))

    @property
    def terminals(self):
        """Which of VGS, VGD and VDS is the largest, for the listing."""
        values = {"VGS": abs(self.vgs), "VGD": abs(self.vgd), "VDS": abs(self.vds)}
        return max(values, key=values.get)


# Netlist text

def logical_lines(path, seen=None):
    """The deck's lines with continuations joined and .include files read in place.

    .lib sections are the kit's models and are not read, so the kit's own subcircuits stay leaves.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.exists():
        raise FileNotFoundError(f"no netlist {path}")

    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text)

    result, in_control = [], False
    for text in lines:
        lowered = text.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif in_control or not text or text.startswith("*"):
            continue
        elif lowered.startswith(".include"):
            target = text.split(None, 1)[1].strip().strip("\"'")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            result += logical_lines(target, seen)
        else:
            result.append(re.sub(r"\s*;.*$", "", text))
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
    for text in lines:
        words = text.split()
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


# Voltages

def node_voltage(values, node):
    if node in GROUND:
        return 0.0
    for key in (f"v({node})", node):
        if key in values:
            return values[key]
    raise KeyError(f"no voltage saved for node {node}")


def stresses(devices, values):
    """VGS, VGD and VDS of every device from the node voltages in values (lower-case names)."""
    result = []
    for device in devices:
        drain, gate, source = (node_voltage(values, node) for node in (device.drain, device.gate, device.source))
        result.append(Stress(device, gate - source, gate - drain, drain - source))
    return result


def over(stress_list, limit):
    """The devices whose largest terminal voltage exceeds limit, worst first."""
    return sorted((each for each in stress_list if each.worst > limit), key=lambda each: (-each.worst, each.device.name))
