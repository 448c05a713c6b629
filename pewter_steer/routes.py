# ==============================================================================
# routes.py   wire resistance and inductance of the core's routes
# ==============================================================================
"""The core's extraction holds the capacitance of its wires and none of their
resistance or inductance. This writes the extraction again with each signal
route of the route table in it, as a resistor and an inductor in series
between the route's net and the device terminals at the route's far end.
Those terminals are moved to a node of their own, and the extracted
capacitors stay on the nets where Magic put them.

    python3 -m pewter_steer.routes write ROUTES EXTRACTED ROUTED SCHEMATIC...
    python3 -m pewter_steer.routes states CORE
    python3 -m pewter_steer.routes stability CORE
    python3 -m pewter_steer.routes compare EXTRACTED_RUN ROUTED_RUN [--corner C]

The route table has the columns

    cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins

and a row for each route of a block. cell is core or one of its subcircuits,
and a gilbert_vga row stands for the same route in the I and the Q cell. net
is a net of that block's schematic, and pins lists, with spaces between, the
instance.terminal names of the block's schematic at the far end. The
terminals are named as follows.

    npn13G2                  c b e s
    sg13_lv_nmos and the     d g s b
    other kit MOS
    rppd, cap_cmim           1 2, the first and second node
    a subcircuit instance    its ports

A subcircuit port stands for every device terminal below the instance on that
port's net (xvq.vcf in a core row), and a device below it is reached as
xvq.xqfp.c. The core's rows are laid in before the cells' rows, so a cell's
route from one of its ports starts where the core's route to that port ends.

Devices are found in the extraction by model and by their nodes as the
schematic flattens them, so a device added to a cell needs no change here,
only in the route table.

The states and stability commands are the benches of benches/routes. They
simulate the macro with CORE in place of the core that signoff gives them."""

import argparse
import csv
import dataclasses
import io
import math
import os
import pathlib
import re
import sys

from . import header, measure, merge, netlist, simulate, stability, states, trim

COLUMNS = ("cell", "name", "net", "layer", "length_um", "width_um", "squares", "r_ohm", "l_ph", "pins")
TOP = "core"
TERMINALS = {"npn13g2": ("c", "b", "e", "s"), "rppd": ("1", "2"), "cap_cmim": ("1", "2")}
TERMINALS |= {model: ("d", "g", "s", "b") for model in netlist.MOS_MODELS}

# Node positions that Magic may list in either order
SWAPPED = {"rppd": (0, 1), "cap_cmim": (0, 1)} | {model: (0, 2) for model in netlist.MOS_MODELS}

WIDE_SWEEP = "ac dec 40 1g 500g"
WIDE_BAND_HZ = (1e9, 500e9)


class RouteError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Route table
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Route:
    cell: str
    name: str
    net: str
    layer: str
    length_um: float
    width_um: float
    squares: float
    r_ohm: float
    l_ph: float
    pins: tuple


def read_routes(text):
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or tuple(word.strip() for word in rows[0]) != COLUMNS:
        raise RouteError(f"the route table does not begin with the columns {','.join(COLUMNS)}")
    routes, seen = [], set()
    for number, row in enumerate(rows[1:], start=2):
        if not any(word.strip() for word in row):
            continue
        if len(row) != len(COLUMNS):
            raise RouteError(f"line {number}: {len(row)} columns, not {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, (word.strip() for word in row)))
        values = {}
        for column in ("length_um", "width_um", "squares", "r_ohm", "l_ph"):
            try:
                values[column] = float(fields[column])
            except ValueError:
                raise RouteError(f"line {number}: {column} is not a number: {fields[column]!r}") from None
            if not math.isfinite(values[column]) or values[column] <= 0:
                raise RouteError(f"line {number}: {column} must be above zero, not {fields[column]}")
        # A route's name may hold single spaces, which become underscores in
        # the names of its elements
        for column, pattern in (("cell", r"\w+"), ("name", r"\w+( \w+)*"), ("net", r"\w+")):
            if not re.fullmatch(pattern, fields[column]):
                raise RouteError(f"line {number}: {column} {fields[column]!r} is not a name")
        pins = tuple(fields["pins"].lower().split())
        if not pins or any(not re.fullmatch(r"\w+(\.\w+)*\.\w+", pin) for pin in pins):
            raise RouteError(f"line {number}: pins must be instance.terminal names, not {fields['pins']!r}")
        if len(set(pins)) != len(pins):
            raise RouteError(f"line {number}: a pin is listed twice")
        key = (fields["cell"].lower(), fields["name"].lower().replace(" ", "_"))
        if key in seen:
            raise RouteError(f"line {number}: {key[0]} has two routes named {key[1]}")
        seen.add(key)
        routes.append(Route(key[0], key[1], fields["net"].lower(), fields["layer"], pins=pins, **values))
    if not routes:
        raise RouteError("the route table holds no route")
    return routes


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Device:
    path: tuple       # instance names from the core down
    model: str
    nodes: tuple      # as the flat extraction names them


@dataclasses.dataclass(frozen=True)
class Scope:
    path: tuple
    cell: str
    mapping: dict     # the cell's ports to the nets outside
    prefix: str

    def net(self, node):
        if node in self.mapping:
            return self.mapping[node]
        return node if node in netlist.GLOBAL_NODES else self.prefix + node


@dataclasses.dataclass
class Schematic:
    cells: dict
    devices: dict     # path: Device
    scopes: list      # every instance of every cell, the core itself first


def _instance(line):
    name, nodes, model, _ = merge.split(re.sub(r"\s*=\s*", "=", line))
    return name, nodes, model.lower()


def read_schematic(text, top=TOP):
    cells = netlist.subcircuits(text)
    if top not in cells:
        raise RouteError(f"the schematic has no subcircuit {top}")
    devices, scopes = {}, []

    def walk(scope):
        scopes.append(scope)
        for line in cells[scope.cell][1]:
            name, nodes, model = _instance(line)
            path, outer = (*scope.path, name), tuple(scope.net(node) for node in nodes)
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(outer):
                    raise RouteError(f"{'.'.join(path)}: {len(outer)} nodes for the {len(ports)} ports of {model}")
                walk(Scope(path, model, dict(zip(ports, outer)), f"{scope.prefix}{name}_"))
            else:
                devices[path] = Device(path, model, outer)

    walk(Scope((), top, {port: port for port in cells[top][0]}, ""))
    return Schematic(cells, devices, scopes)


def cell_nets(schematic, cell):
    ports, lines = schematic.cells[cell]
    return {*ports, *(node for line in lines for node in _instance(line)[1])}


def pin_terminals(schematic, scope, pin):
    """The (device path, terminal index) pairs that a pin names in a scope."""
    *names, terminal = pin.split(".")
    path = (*scope.path, *names)
    if path in schematic.devices:
        device = schematic.devices[path]
        if device.model not in TERMINALS:
            raise RouteError(f"{'.'.join(path)} is a {device.model}, which has no terminals here")
        if terminal not in TERMINALS[device.model]:
            raise RouteError(f"{pin}: a {device.model} has the terminals {' '.join(TERMINALS[device.model])}")
        return [(path, TERMINALS[device.model].index(terminal))]
    below = next((other for other in schematic.scopes if other.path == path), None)
    if below is None:
        raise RouteError(f"{pin}: the schematic has no instance {'.'.join(path)}")
    if terminal not in below.mapping:
        raise RouteError(f"{pin}: {below.cell} has no port {terminal}")
    net = below.mapping[terminal]
    found = [(device.path, index) for device in schematic.devices.values()
             if device.path[:len(path)] == path and device.model in TERMINALS
             for index in range(len(TERMINALS[device.model])) if device.nodes[index] == net]
    if not found:
        raise RouteError(f"{pin}: no device below {'.'.join(path)} is on {net}")
    return found


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Extracted:
    lines: list
    devices: list     # (line index, name, nodes, model)
    end: int          # index of the .ends line


def read_extraction(text, top=TOP):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{top}\s", line)), None)
    end = next((n for n, line in enumerate(lines) if start is not None and n > start and re.match(r"(?i)\.ends\b", line)), None)
    if start is None or end is None:
        raise RouteError(f"the extraction has no .subckt {top} with its .ends")
    devices = []
    for index in range(start + 1, end):
        if lines[index][:1] in "Xx":
            name, nodes, model, _ = merge.split(lines[index])
            devices.append((index, name, tuple(node.lower() for node in nodes), model.lower()))
    return Extracted(lines, devices, end)


def _orders(model, count):
    orders = [tuple(range(count))]
    if model in SWAPPED and max(SWAPPED[model]) < count:
        one, two = SWAPPED[model]
        swapped = list(range(count))
        swapped[one], swapped[two] = two, one
        orders.append(tuple(swapped))
    return orders


def pair_devices(schematic, extracted):
    """{device path: (extracted device number, orders)} for every schematic
    device that the extraction shows as exactly one device. Magic names some
    inner nets itself (net_n66_3_247_245), and such a net can stand for any
    schematic net that the extraction does not name. Devices that still match
    the same extracted devices have the same model and nets, so they are
    interchangeable and pair in the order of each file."""
    known = {node for device in schematic.devices.values() for node in device.nodes}
    named = {node for _, _, nodes, _ in extracted.devices for node in nodes}

    def fits(ours, theirs):
        return ours == theirs or (theirs not in known and ours not in named)

    candidates = {}
    for path, device in schematic.devices.items():
        found = {}
        for number, (_, _, nodes, model) in enumerate(extracted.devices):
            if model != device.model or len(nodes) != len(device.nodes):
                continue
            orders = [order for order in _orders(model, len(nodes))
                      if all(fits(device.nodes[at], nodes[order[at]]) for at in range(len(nodes)))]
            if orders:
                found[number] = orders
        candidates[path] = found

    open_sets = {path: set(found) for path, found in candidates.items()}
    paired = {}
    while single := next(((path, min(left)) for path, left in open_sets.items() if len(left) == 1), None):
        path, number = single
        paired[path] = (number, candidates[path][number])
        del open_sets[path]
        for left in open_sets.values():
            left.discard(number)

    groups = {}
    for path, left in open_sets.items():
        if left:
            groups.setdefault(frozenset(left), []).append(path)
    for left, paths in groups.items():
        if len(left) == len(paths):
            for path, number in zip(paths, sorted(left)):
                paired[path] = (number, candidates[path][number])
    return paired


def _unpaired(schematic, extracted, path):
    device = schematic.devices[path]
    plain = sorted(device.nodes)
    for _, name, nodes, model in extracted.devices:
        if model != device.model and sorted(nodes) == plain:
            return f"{'.'.join(path)} ({device.model}) is {name} in the extraction, a {model}"
    same = sum(model == device.model and len(nodes) == len(device.nodes) for *_, nodes, model in extracted.devices)
    return f"{'.'.join(path)} ({device.model} on {' '.join(device.nodes)}) is no single device of the extraction's {same} {device.model}"


# ------------------------------------------------------------------------------
# Routes laid into the extraction
# ------------------------------------------------------------------------------
def add_routes(routes, schematic, extracted):
    """The extraction's text with the routes in it, and the number of route
    instances and of terminals moved."""
    paired = pair_devices(schematic, extracted)
    taken = {word.lower() for line in extracted.lines for word in line.split()}
    original = [device[2] for device in extracted.devices]
    nodes = [list(device[2]) for device in extracted.devices]
    depth = {}
    for scope in schematic.scopes:
        depth.setdefault(scope.cell, len(scope.path))
    moved_at, added, count = {}, [], 0

    for route in sorted(routes, key=lambda route: depth.get(route.cell, 0)):
        if route.cell not in depth:
            raise RouteError(f"route {route.name}: {route.cell} is not the core or one of its cells")
        if route.net not in cell_nets(schematic, route.cell):
            raise RouteError(f"route {route.name}: {route.cell} has no net {route.net}")
        for scope in (scope for scope in schematic.scopes if scope.cell == route.cell):
            net, level = scope.net(route.net), len(scope.path)
            where = f"route {route.name} in {'.'.join(scope.path) or TOP}"

            # Extracted terminals of the pins
            targets = []
            for pin in route.pins:
                for path, index in pin_terminals(schematic, scope, pin):
                    device = schematic.devices[path]
                    if device.nodes[index] != net:
                        raise RouteError(f"{where}: {pin} is on {device.nodes[index]}, not on {net}")
                    if path not in paired:
                        raise RouteError(f"{where}: {_unpaired(schematic, extracted, path)}")
                    number, orders = paired[path]
                    if len({original[number][order[index]] for order in orders}) > 1:
                        raise RouteError(f"{where}: the extraction does not tell which end of {'.'.join(path)} is {pin}")
                    if (number, orders[0][index]) not in targets:
                        targets.append((number, orders[0][index]))
            for number, spot in targets:
                if moved_at.get((number, spot)) == level:
                    raise RouteError(f"{where}: node {spot + 1} of {extracted.devices[number][1]} is on another {route.cell} route")
            starts = {nodes[number][spot] for number, spot in targets}
            if len(starts) != 1:
                raise RouteError(f"{where}: its pins start on different nodes ({', '.join(sorted(starts))})")

            # Resistor and inductor to a node of the route's own
            end = f"{scope.prefix}route_{route.name}"
            middle = f"{end}_rl"
            if {end, middle} & taken:
                raise RouteError(f"{where}: the node {end} is taken")
            taken |= {end, middle}
            added += [f"Rroute_{scope.prefix}{route.name} {starts.pop()} {middle} {route.r_ohm:.6g}",
                      f"Lroute_{scope.prefix}{route.name} {middle} {end} {route.l_ph:.6g}p"]
            for number, spot in targets:
                nodes[number][spot] = end
                moved_at[(number, spot)] = level
            count += 1

    lines = list(extracted.lines)
    for number, (index, _, old, _) in enumerate(extracted.devices):
        if nodes[number] != list(old):
            words = lines[index].split()
            if tuple(word.lower() for word in words[1:1 + len(old)]) != old:
                raise RouteError(f"the nodes of {words[0]} do not come first on its line")
            lines[index] = " ".join([words[0], *nodes[number], *words[1 + len(old):]])
    lines[extracted.end:extracted.end] = ["* Routes, resistance then inductance from the route's net", *added]
    if lines[0].startswith("*"):
        lines[0] += ", routes added by pewter_steer.routes"
    return "\n".join(lines) + "\n", count, len(moved_at)


# ------------------------------------------------------------------------------
# Benches on another core
# ------------------------------------------------------------------------------
def with_core(cells_text, core_text):
    """The cells netlist with its core subcircuit replaced by the one in core_text."""
    block = re.compile(rf"(?ims)^\.subckt\s+{TOP}\s.*?^\.ends\b[^\n]*$")
    old, new = block.search(cells_text), block.search(core_text)
    if not old or not new:
        raise RouteError(f"{'the cells netlist' if not old else 'the core netlist'} has no .subckt {TOP}")
    ports_old, ports_new = (match[0].split("\n")[0].lower().split()[2:] for match in (old, new))
    if ports_old != ports_new:
        raise RouteError(f"the core netlist has the ports {' '.join(ports_new)}, not {' '.join(ports_old)}")
    return cells_text[:old.start()] + new[0] + cells_text[old.end():]


def _bench_cells(bench, core):
    env = simulate.environment(bench)
    folder = pathlib.Path(env["dir"])
    path = folder / "cells_core.spice"
    path.write_text(with_core(pathlib.Path(env["netlist"]).read_text(), pathlib.Path(core).read_text()))
    return env, folder, path


def run_states(core):
    _, _, path = _bench_cells("states", core)
    os.environ["SIGNOFF_NETLIST"] = str(path)
    states.main()


def run_stability(core):
    """The stability bench swept to 500 GHz. The deck is the CI bench's with
    its wider sweep, and signoff's header and cells are written into the deck here,
    because a command bench gets them as files."""
    env, folder, path = _bench_cells("stability", core)
    title, *body = stability.deck_text(WIDE_SWEEP).replace("$ROOT", str(simulate.ROOT)).split("\n")
    text = "\n".join([title, f'.include "{env["header"]}"', f'.include "{path}"', *body])
    simulate.run(text, folder, "stability")
    stability.report(folder, WIDE_BAND_HZ)


# ------------------------------------------------------------------------------
# Side by side
# ------------------------------------------------------------------------------
def read_table(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise RouteError(f"{path} was not written")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != ["code", "phase_deg", "error_deg", "gain_db"]:
        raise RouteError(f"{path} is no states table")
    table = {}
    for row in rows[1:]:
        words = row.split()
        if len(words) != 4 or not re.fullmatch(r"[01]{4}", words[0]):
            raise RouteError(f"{path}: unread line {row!r}")
        table[int(words[0], 2)] = tuple(float(word) for word in words[1:])
    if sorted(table) != list(range(16)):
        raise RouteError(f"{path} does not hold the 16 states")
    return table


def read_figures(path, names):
    return simulate.figures(path, names, RouteError)


def run_figures(folder, corner):
    spec = pathlib.Path(folder) / "spec"
    states_folder, stability_folder = spec / "states_routes" / corner, spec / "stability_routes" / corner
    return {"table": read_table(states_folder / "states_table.txt"),
            **read_figures(states_folder / "command.log", ["rms_phase_error_deg"]),
            **read_figures(stability_folder / "command.log", ["mu_min", "mu_min_ghz", "mu_min_state"])}


def side_by_side(extracted, routed):
    rows = [f"{'':28}{'extracted':>11}{'routed':>11}{'change':>10}",
            f"{'least mu, 1 to 500 GHz':28}{extracted['mu_min']:11.4f}{routed['mu_min']:11.4f}{routed['mu_min'] - extracted['mu_min']:10.4f}",
            f"{'  at GHz':28}{extracted['mu_min_ghz']:11.2f}{routed['mu_min_ghz']:11.2f}",
            f"{'  in state':28}{extracted['mu_min_state']:11.0f}{routed['mu_min_state']:11.0f}",
            f"{'RMS phase error, deg':28}{extracted['rms_phase_error_deg']:11.3f}{routed['rms_phase_error_deg']:11.3f}"
            f"{routed['rms_phase_error_deg'] - extracted['rms_phase_error_deg']:10.3f}",
            "",
            f"{'state':8}{'phase, extracted':>18}{'phase, routed':>16}{'change':>10}   (deg at 24 GHz, against 0000)"]
    for state in range(16):
        before, after = extracted["table"][state][0], routed["table"][state][0]
        rows.append(f"{state:04b}    {before:18.2f}{after:16.2f}{float(measure.wrap_deg(after - before)):10.2f}")
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def write(args):
    routes = read_routes(pathlib.Path(args.routes).read_text())
    schematic = read_schematic("\n".join(pathlib.Path(path).read_text() for path in args.schematic))
    text, count, moved = add_routes(routes, schematic, read_extraction(pathlib.Path(args.extracted).read_text()))
    path = pathlib.Path(args.routed)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"routes: {len(routes)} rows as {count} routes, {moved} terminals moved, {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write")
    writer.add_argument("routes")
    writer.add_argument("extracted")
    writer.add_argument("routed")
    writer.add_argument("schematic", nargs="+")
    for name in ("states", "stability"):
        commands.add_parser(name).add_argument("core")
    comparer = commands.add_parser("compare")
    comparer.add_argument("extracted_run")
    comparer.add_argument("routed_run")
    comparer.add_argument("--corner", default="typical")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            write(args)
        elif args.command == "states":
            run_states(args.core)
        elif args.command == "stability":
            run_stability(args.core)
        else:
            print(side_by_side(run_figures(args.extracted_run, args.corner), run_figures(args.routed_run, args.corner)), end="")
    except (RouteError, OSError, simulate.SimulationError, stability.StabilityError, measure.MeasureError,
            trim.TrimError, header.HeaderError, netlist.NetlistError, merge.MergeError) as error:
        print(f"routes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
