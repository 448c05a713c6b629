# ==============================================================================
# tables.py   route and current-density tables of the drawn core
# ==============================================================================
"""Draws the core in memory with layout/core.py and writes the datasheet's
route and current-density tables (doc/layout_tables.rst) and the route list
of the benches (build/layout/routes.csv). Run with the Python that has the
klayout module:

    $PYTHON_EXE layout/tables.py

A record over the kit's figure fails the run once both files are written."""

import argparse
import csv
import math
import os
import pathlib
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DOC = ROOT / "doc/layout_tables.rst"
CSV = ROOT / "build/layout/routes.csv"

# ------------------------------------------------------------------------------
# Layers of the kit
# ------------------------------------------------------------------------------
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Conductor levels bottom up, and the cut layer above each level
LEVEL = {"Activ": 0, "GatPoly": 0, "Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal4": 4,
         "Metal5": 5, "TopMetal1": 6, "TopMetal2": 7}
CUT_ABOVE = ("Cont", *CUTS)

# The LEF gives Cont no current, so its figure is JMAXCNT of the SG13G2
# Process Specification, section 2.15 (mA a contact, 11 years at 105 C).
CONTACT_CURRENT = 0.3

CSV_COLUMNS = ("cell", "name", "net", "layer", "length_um", "width_um", "squares", "r_ohm", "l_ph", "pins")


class TablesError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Technology LEF
# ------------------------------------------------------------------------------
def lef_layers(text):
    """{layer: {statement word: value words}} of every LAYER block."""
    layers, name, body = {}, None, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        words = line.split()
        if len(words) == 2 and words[0] == "LAYER":
            if name is not None:
                raise TablesError(f"LEF line {number}: LAYER {words[1]} opens inside LAYER {name}")
            name, body = words[1], []
        elif name is not None and words == ["END", name]:
            if name in layers:
                raise TablesError(f"LEF line {number}: layer {name} is defined twice")
            layers[name] = lef_statements(name, " ".join(body))
            name = None
        elif name is not None:
            if words[:1] == ["END"]:
                raise TablesError(f"LEF line {number}: {line} inside LAYER {name}")
            body.append(line)
    if name is not None:
        raise TablesError(f"the LEF ends inside LAYER {name}")
    return layers


def lef_statements(name, body):
    statements = {}
    for statement in body.split(";"):
        words = statement.split()
        if not words:
            continue
        word = " ".join(words[:2]) if words[0] in ("RESISTANCE", "DCCURRENTDENSITY") and len(words) > 2 else words[0]
        if word in statements and word in ("TYPE", "THICKNESS", "RESISTANCE RPERSQ", "DCCURRENTDENSITY AVERAGE"):
            raise TablesError(f"LEF layer {name}: {word} is given twice")
        statements[word] = words[len(word.split()):]
    return statements


def lef_figure(layers, name, word):
    values = layers[name].get(word)
    if values is None:
        raise TablesError(f"LEF layer {name} has no {word}")
    if len(values) != 1:
        raise TablesError(f"LEF layer {name}: {word} is not a single figure: {' '.join(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise TablesError(f"LEF layer {name}: {word} is not a number: {values[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise TablesError(f"LEF layer {name}: {word} {values[0]} is not a positive figure")
    return value


def kit_figures(text):
    """{layer: figures} of the routing layers (rpersq ohm, thickness um,
    current mA/um) and cut layers (current mA a cut) that the tables use.
    The LEF's figure of a cut layer is read as mA a cut, because the Process
    Specification gives the same numbers per via (section 2.15)."""
    layers = lef_layers(text)
    figures = {}
    for name, kind in [*((name, "ROUTING") for name in ROUTING), *((name, "CUT") for name in ("Cont", *CUTS))]:
        if name not in layers:
            raise TablesError(f"the LEF has no layer {name}")
        if layers[name].get("TYPE") != [kind]:
            raise TablesError(f"LEF layer {name} is not of TYPE {kind}")
        if kind == "ROUTING":
            figures[name] = {"rpersq": lef_figure(layers, name, "RESISTANCE RPERSQ"),
                             "thickness": lef_figure(layers, name, "THICKNESS"),
                             "current": lef_figure(layers, name, "DCCURRENTDENSITY AVERAGE")}
        elif name == "Cont":
            figures[name] = {"current": CONTACT_CURRENT}
        else:
            figures[name] = {"current": lef_figure(layers, name, "DCCURRENTDENSITY AVERAGE")}
    return figures


# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------
def bar_inductance(length, width, thickness):
    """Self-inductance in pH of a straight rectangular bar, sizes in um, by
    Greenhouse's expression for a bar without a ground return."""
    l, size = length / 1000, (width + thickness) / 1000
    return 200 * l * (math.log(2 * l / size) + 0.5 + 0.2235 * size / l)


def positive(record, word):
    value = record[word]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TablesError(f"{describe(record)}: {word} {value!r} is not a positive figure")
    return value


def describe(record):
    what = record.get("name", record.get("what"))
    return f"{record.get('cell')} {record.get('net')} ({what}, {record.get('layer')})"


def route_rows(routes, figures):
    rows, names = [], set()
    for record in routes:
        missing = {"cell", "name", "net", "layer", "length", "width", "pins"} - set(record)
        if missing:
            raise TablesError(f"a route record without {', '.join(sorted(missing))}: {record}")
        if (record["cell"], record["name"]) in names:
            raise TablesError(f"two routes of {record['cell']} are named {record['name']}")
        names.add((record["cell"], record["name"]))
        layer = record["layer"]
        if layer not in ROUTING or layer not in figures:
            raise TablesError(f"{describe(record)}: {layer} is not a routing layer of the LEF")
        length, width = positive(record, "length"), positive(record, "width")
        for pin in record["pins"]:
            if len(pin) != 2 or not all(isinstance(part, str) and part and " " not in part for part in pin):
                raise TablesError(f"{describe(record)}: pin {pin!r} is not (instance, terminal)")
        squares = length / width
        rows.append({**record, "squares": squares, "resistance": figures[layer]["rpersq"] * squares,
                     "inductance": bar_inductance(length, width, figures[layer]["thickness"])})
    return rows


# ------------------------------------------------------------------------------
# Current densities
# ------------------------------------------------------------------------------
def stack_cuts(layer):
    """Cut layers of a via stack named Bottom-Top."""
    parts = layer.split("-")
    if len(parts) != 2 or not all(part in LEVEL for part in parts):
        raise TablesError(f"{layer} is not a via stack between two conductors of the kit")
    bottom, top = (LEVEL[part] for part in parts)
    if bottom >= top:
        raise TablesError(f"the via stack {layer} does not rise")
    return CUT_ABOVE[bottom:top]


def density_rows(currents, figures):
    rows = []
    for record in currents:
        via = "cuts" in record
        missing = {"cell", "net", "what", "layer", "current", "cuts" if via else "width"} - set(record)
        if missing:
            raise TablesError(f"a current record without {', '.join(sorted(missing))}: {record}")
        current = record["current"]
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current < 0:
            raise TablesError(f"{describe(record)}: current {current!r} is not a DC magnitude")
        if via:
            cuts = positive(record, "cuts")
            if not isinstance(cuts, int):
                raise TablesError(f"{describe(record)}: {cuts!r} cuts is not a count")
            limiting = min(stack_cuts(record["layer"]), key=lambda name: figures[name]["current"])
            size, density, unit = f"{cuts:d} cuts", current / cuts, "mA/cut"
        else:
            if record["layer"] not in ROUTING or record["layer"] not in figures:
                raise TablesError(f"{describe(record)}: {record['layer']} is not a routing layer of the LEF")
            width = positive(record, "width")
            limiting = record["layer"]
            size, density, unit = f"{width:.2f} um", current / width, "mA/um"
        limit = figures[limiting]["current"]
        rows.append({**record, "limiting": limiting, "size": size, "density": density, "unit": unit,
                     "limit": limit, "ratio": density / limit})
    return rows


def worst_of_nets(rows):
    """The row of the highest ratio for each (cell, net), in the order the
    nets first appear; a tie keeps the earlier row."""
    worst = {}
    for row in rows:
        net = (row["cell"], row["net"])
        if net not in worst or row["ratio"] > worst[net]["ratio"]:
            worst[net] = row
    return list(worst.values())


def over_limit(rows):
    return [row for row in rows if row["ratio"] > 1]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def simple_table(headers, rows, right):
    """A reStructuredText simple table, the columns in right aligned right."""
    widths = [max(len(text) for text in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.rjust(width) if index in right else text.ljust(width)
                         for index, (text, width) in enumerate(zip(cells, widths))).rstrip()

    return [rule, line(headers), rule, *(line(row) for row in rows), rule]


def stack_name(row):
    return f"{row['layer']} ({row['limiting']})" if "cuts" in row else row["layer"]


def document(routes, worst, over, revision):
    lines = [
        ".. " + "=" * 78,
        ".. layout_tables.rst   generated by layout/tables.py from the drawing, not edited",
        ".. " + "=" * 78,
        "",
        f"The routes and currents below are the records of the drawing of {revision}",
        "(layout/core.py, drawn sizes), not figures of the extraction. A record of",
        "gilbert_vga stands for the same wire in the I and the Q cell.",
        "",
    ]

    # routes
    if routes:
        lines += [
            "The signal routes are listed in the following table, with the resistance",
            "from the kit's sheet resistance and an estimate of the inductance of a",
            "straight rectangular bar of the kit's metal thickness with no ground return",
            "(Greenhouse).",
            "",
            *simple_table(
                ["Cell", "Route", "Net", "Layer", "Length um", "Width um", "Squares", "Resistance ohm",
                 "Inductance pH"],
                [[row["cell"], row["name"], row["net"], row["layer"], f"{row['length']:.2f}",
                  f"{row['width']:.2f}", f"{row['squares']:.2f}", f"{row['resistance']:.3f}",
                  f"{row['inductance']:.1f}"] for row in routes],
                right={4, 5, 6, 7, 8}),
            "",
        ]
    else:
        lines += ["The drawing records no signal route.", ""]

    # current densities
    if worst:
        lines += [
            "The worst DC current density of each net is given in the following table at",
            "the largest current of any state at 105 C, against the kit's figure from its",
            "technology LEF (DCCURRENTDENSITY AVERAGE, per um of width for a wire and per",
            "cut for a via stack, whose limiting cut layer is named) and 0.3 mA a contact",
            "from the SG13G2 Process Specification (section 2.15).",
            "",
            *simple_table(
                ["Cell", "Net", "Where", "Layer", "Width or cuts", "Current mA", "Density", "Kit figure",
                 "Unit", "Ratio"],
                [[row["cell"], row["net"], row["what"], stack_name(row), row["size"], f"{row['current']:.3f}",
                  f"{row['density']:.3f}", f"{row['limit']:.2f}", row["unit"], f"{row['ratio']:.2f}"]
                 for row in worst],
                right={4, 5, 6, 7, 9}),
            "",
        ]
    else:
        lines += ["The drawing records no DC current.", ""]
    if over:
        lines += ["The following records exceed the kit's figure:", ""]
        lines += [f"* {row['cell']} {row['net']}, {row['what']} on {stack_name(row)}, ratio {row['ratio']:.2f}"
                  for row in over]
        lines.append("")
    return "\n".join(lines)


def write_csv(path, routes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for row in routes:
            writer.writerow([row["cell"], row["name"], row["net"], row["layer"], f"{row['length']:.3f}",
                             f"{row['width']:.3f}", f"{row['squares']:.4f}", f"{row['resistance']:.5f}",
                             f"{row['inductance']:.3f}", " ".join(f"{instance}.{terminal}"
                                                                 for instance, terminal in row["pins"])])


def run(routes, currents, lef_text, doc_path, csv_path, revision):
    """Writes both files and returns the failures, one line each."""
    figures = kit_figures(lef_text)
    route_table = route_rows(routes, figures)
    rows = density_rows(currents, figures)
    over = over_limit(rows)
    doc_path = pathlib.Path(doc_path)
    doc_path.parent.mkdir(parents=True, exist_ok=True)
    doc_path.write_text(document(route_table, worst_of_nets(rows), over, revision))
    write_csv(pathlib.Path(csv_path), route_table)

    failures = [f"{describe(row)}: {row['density']:.3f} {row['unit']} is {row['ratio']:.2f} times the kit's "
                f"{row['limit']:.2f} {row['unit']} of {row['limiting']}" for row in over]
    if not routes:
        failures.append("the drawing records no signal route")
    if not currents:
        failures.append("the drawing records no DC current, so no density is judged")
    return failures


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw():
    """The route and current records of the core, drawn in memory."""
    sys.path.insert(0, str(HERE))
    import core
    drawer = core.Drawer()
    core.draw_core(drawer)
    return drawer.routes, drawer.currents


def revision():
    def git(*args):
        result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
        if result.returncode != 0:
            raise TablesError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "layout")
    return f"commit {commit}" + (" with local changes to layout/" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--lef", default=str(LEF), help="the kit's technology LEF")
    parser.add_argument("--doc", default=str(DOC), help="the reStructuredText fragment to write")
    parser.add_argument("--csv", default=str(CSV), help="the route list to write")
    args = parser.parse_args(argv)
    try:
        lef_text = pathlib.Path(args.lef).read_text()
        routes, currents = draw()
        failures = run(routes, currents, lef_text, args.doc, args.csv, revision())
    except (OSError, TablesError) as error:
        raise SystemExit(f"tables.py: {error}") from None
    print(f"tables.py: {len(routes)} routes and {len(currents)} current records, {args.doc}, {args.csv}")
    for failure in failures:
        print(f"tables.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
