# ==============================================================================
# netlist.py   npn13G2 and MOS instances of a SPICE hierarchy
# ==============================================================================
"""Finds every npn13G2 and every kit MOS under a top instance, with the flat
names ngspice gives the device and its nodes."""

import dataclasses
import re

DEVICE = "npn13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR = "rppd"
# The kit's rppd without mismatch, as pewter_steer.contributors writes it
NOMINAL_RESISTOR = "rppd_nominal"
GLOBAL_NODES = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    device: str       # ngspice device name, for @device[ic]
    collector: str
    base: str
    emitter: str


@dataclasses.dataclass(frozen=True)
class Mosfet:
    device: str       # flat instance name, for the log
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclasses.dataclass(frozen=True)
class Resistor:
    device: str       # flat instance name, as the model's warnings name it
    first: str
    second: str
    body: str


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s+(;|\$ ).*", "", raw).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            current[1].append(line)
    return found


def _instance(line):
    words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word and word != "params:"]
    if len(words) < 2:
        raise NetlistError(f"instance without a subcircuit: {line}")
    return words[0], words[1:-1], words[-1]


def _flat_name(segments, flat_from):
    """A hierarchical name as ngspice gives it, where the levels below a
    flattened instance join with '_' as an extracted cell names them."""
    if flat_from is None or len(segments) <= flat_from:
        return ".".join(segments)
    return ".".join(segments[:flat_from]) + "." + "_".join(segments[flat_from:])


def _walk(text, top_line, flat, models, make):
    """Every instance of a cell in models below top_line, made into a record
    by make(flat name, cell, outer nodes, line)."""
    found = []
    cells = subcircuits(text)
    flat = {name.lower() for name in flat}

    def walk(line, segments, mapping, flat_from):
        name, nodes, cell = _instance(line)
        here = [*segments, name]
        outer = [mapping.get(node, node if node in GLOBAL_NODES or not segments else _flat_name([*segments, node], flat_from))
                 for node in nodes]
        if cell in models:
            found.append(make(_flat_name(here, flat_from), cell, outer, line))
            return
        if cell not in cells:
            return
        ports, body = cells[cell]
        if len(ports) != len(outer):
            raise NetlistError(f"{_flat_name(here, flat_from)}: {len(outer)} nodes for the {len(ports)} ports of {cell}")
        inner = dict(zip(ports, outer))
        below = len(here) if flat_from is None and cell in flat else flat_from
        for child in body:
            walk(child, here, inner, below)

    walk(top_line.lower(), [], {}, None)
    return found


def transistors(text, top_line, flat=()):
    """The npn13G2 devices below the instance line top_line. Instances of the
    cells in flat are named as their extracted netlist names them."""
    def make(name, cell, outer, line):
        if len(outer) < 3:
            raise NetlistError(f"npn13G2 with fewer than three nodes: {line}")
        return Transistor(f"q.{name}.qnpn13g2", *outer[:3])

    found = _walk(text, top_line, flat, (DEVICE,), make)
    if not found:
        raise NetlistError("no npn13G2 below the top instance")
    return found


def mosfets(text, top_line, flat=()):
    """The kit MOS devices below the instance line top_line, with drain, gate,
    source and bulk in that order, named as transistors() names them."""
    def make(name, cell, outer, line):
        if len(outer) != 4:
            raise NetlistError(f"{cell} without exactly four nodes: {line}")
        return Mosfet(name, cell, *outer)

    found = _walk(text, top_line, flat, MOS_MODELS, make)
    if not found:
        raise NetlistError("no MOS device below the top instance")
    return found


def resistors(text, top_line, flat=()):
    """The rppd resistors below the instance line top_line, with both ends and
    the body node."""
    def make(name, cell, outer, line):
        if len(outer) != 3:
            raise NetlistError(f"rppd without exactly three nodes: {line}")
        return Resistor(name, *outer)

    found = _walk(text, top_line, flat, (RESISTOR, NOMINAL_RESISTOR), make)
    if not found:
        raise NetlistError("no rppd below the top instance")
    return found
