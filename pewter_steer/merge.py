# ==============================================================================
# merge.py   fingers of an extracted netlist joined as the schematic's devices
# ==============================================================================
"""Magic extracts every finger of a multi-finger MOS as a device of its own,
and every dummy unit too, so the extracted core holds four times the MOS of
its schematic and the transient benches run about three times longer. This
writes the same netlist with the fingers of each schematic device joined into
one instance, their widths, junction areas and perimeters added and ng
counted, and with the dummies (all four terminals on one net) left out. Every
other line, each capacitor and each blank line among them, is kept.

Magic lists a finger with its drain and source either way round, so each
area and perimeter is added on the net it belongs to, and the joined device
takes the node order of its first finger.

A MOS with its drain and source on one net (the trim's MOS capacitors) is
listed by Magic with one strip's area and perimeter on the drain and, on
the source, the whole net's Metal1 area and perimeter or nothing. The
source is given the drain's figures, which holds for a single finger.

    python3 -m pewter_steer.merge EXTRACTED MERGED SCHEMATIC...

The schematic files give the devices: fingers on the same nets and model are
split into devices of the schematic's ng, in the order Magic lists them, so
the 80 single-finger DAC units stay 80 devices with their own mismatch."""

import argparse
import collections
import pathlib
import re
import sys

from . import netlist

MOS = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
# Each junction figure and its counterpart on the other terminal
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def split(line):
    """Name, nodes, model and parameters of an instance line."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], params


def key(nodes, model):
    drain, gate, source, bulk = nodes
    return frozenset((drain, source)), gate, bulk, model.lower()


def schematic_devices(text, top):
    """{net key: [ng of each device]} of every MOS below the subcircuit top,
    with nets named as the flat extraction names them (x1/n as x1_n)."""
    cells = netlist.subcircuits(text)
    if top not in cells:
        raise MergeError(f"the schematic has no subcircuit {top}")
    found = collections.defaultdict(list)

    def walk(cell, prefix, mapping):
        for line in cells[cell][1]:
            name, nodes, model, params = split(line)
            outer = [mapping.get(node, node if node in netlist.GLOBAL_NODES else prefix + node) for node in nodes]
            if MOS.match(model):
                if len(outer) != 4:
                    raise MergeError(f"a MOS with {len(outer)} nodes: {line}")
                found[key(outer, model)].append(int(params.get("ng", "1")))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(outer):
                    raise MergeError(f"{name}: {len(outer)} nodes for the {len(inner_ports)} ports of {model}")
                walk(model, f"{prefix}{name}_", dict(zip(inner_ports, outer)))

    top_ports = cells[top][0]
    walk(top, "", {port: port for port in top_ports})
    return found


def figure(finger, nodes, name_of):
    """The finger's value of parameter name_of, taken on the terminals of
    nodes (the joined device's order): a finger listed with drain and source
    the other way round gives its as for the joined ad."""
    name, own, _, params = finger
    if name_of in JUNCTION and own[0] != nodes[0]:
        name_of = JUNCTION[name_of]
    if name_of not in params:
        raise MergeError(f"{name} has no {name_of} beside the other fingers of its device")
    return params[name_of]


def merge(text, devices):
    """The extracted text with its fingers joined; also the counts of
    fingers, devices written and dummies left out."""
    groups, kept, dummies = {}, [], 0
    for line in text.splitlines():
        if not line.startswith(("X", "x")) or not MOS.match(split(line)[2]):
            kept.append(line)
            continue
        name, nodes, model, params = split(line)
        if len(nodes) != 4:
            raise MergeError(f"a MOS with {len(nodes)} nodes: {line}")
        if len(set(nodes)) == 1:
            dummies += 1
            continue
        if nodes[0] == nodes[2]:
            params = {**params, "as": params.get("ad"), "ps": params.get("pd")}
        group = key(nodes, model)
        if group not in groups:
            groups[group] = []
            kept.append(group)
        groups[group].append((name, nodes, model, params))

    out, fingers, written = [], 0, 0
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        members = groups[item]
        fingers += len(members)
        counts = devices.get(item, [1] if len(members) == 1 else None)
        if counts is None or sum(counts) != len(members):
            nets = " ".join(sorted(item[0])) + f" gate {item[1]}"
            raise MergeError(f"{len(members)} extracted fingers on {nets} ({item[3]}) against the schematic's {counts}")
        start = 0
        for count in counts:
            chunk = members[start:start + count]
            start += count
            name, nodes, model, params = chunk[0]
            joined = dict(params)
            for name_of in SUMMED:
                if name_of in params:
                    total = sum(number(figure(finger, nodes, name_of)) for finger in chunk)
                    joined[name_of] = f"{total:.6g}"
            joined["ng"] = str(count)
            out.append(" ".join([name, *nodes, model, *(f"{name_of}={value}" for name_of, value in joined.items())]))
            written += 1
    return "\n".join(out) + "\n", fingers, written, dummies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("schematic", nargs="+")
    args = parser.parse_args(argv)
    text = pathlib.Path(args.extracted).read_text()
    top = re.search(r"(?im)^\.subckt\s+(\S+)", text)
    if not top:
        raise SystemExit(f"merge: no .subckt in {args.extracted}")
    schematic = "\n".join(pathlib.Path(path).read_text() for path in args.schematic)
    try:
        merged, fingers, written, dummies = merge(text, schematic_devices(schematic, top[1].lower()))
    except MergeError as error:
        raise SystemExit(f"merge: {error}") from None
    path = pathlib.Path(args.merged)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(merged.replace("extracted by Magic", "extracted by Magic, fingers joined by pewter_steer.merge", 1))
    print(f"merge: {fingers} MOS fingers as {written} devices, {dummies} dummies left out, {path}")


if __name__ == "__main__":
    sys.exit(main())
