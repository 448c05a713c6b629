# ==============================================================================
# core.py   the drawn core: two Gilbert-cell VGAs, their loads and the tail DAC
# ==============================================================================
"""Draws the core of the phase shifter on IHP SG13G2 with klayout.db.

The devices are the kit's PCells (library SG13_dev), placed one at a time;
every wire, via and label is drawn here. Run with the Python that has the
klayout module:

    $PYTHON_EXE layout/core.py build/layout/core.gds            the core
    $PYTHON_EXE layout/core.py build/layout/dac.gds --cell dac  one block, labelled alone

Distances are in um. The floorplan is symmetric about the output axis x = 0:
the I cell on the left, the Q cell mirrored on the right, the loads on top and
the DAC below.
"""

import argparse
import math
import os
import pathlib
import sys
import tempfile

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"),
                str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
# The via stack PCell writes a file into the temporary folder; two processes
# loading the library at once race on it, so each run takes a folder of its own.
os.environ["TMPDIR"] = tempfile.mkdtemp(prefix="core_layout_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) of the kit's layer map
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "TopMetal1.text": (126, 25),
}
# Least width and space of each routing metal, by the kit's rules (M1.a/b, Mn.a/b)
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20}
MIN_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


def um(value):
    """Database units (1 nm) of a length in um."""
    return int(round(value * 1000))


class Drawer:
    """One layout, the kit's PCells in it, and the drawing steps that every
    block uses. Coordinates are um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.devices = {}
        self.routes = []
        self.currents = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def cell(self, name):
        return self.layout.create_cell(name)

    def device(self, name, **params):
        """A kit PCell variant, made once for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"core.py: the kit has no PCell {name}")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """An instance of child with its origin at (x, y), turned by rotation
        degrees (0, 90, 180, 270), after mirroring about the x axis if asked."""
        trans = db.Trans(rotation // 90, mirror, db.Vector(um(x), um(y)))
        return parent.insert(db.CellInstArray(child.cell_index(), trans))

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer(layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def path(self, cell, layer, width, points):
        """A wire of the given width through points, with square ends that
        reach half a width past the first and last point."""
        cell.shapes(self.layer(layer)).insert(
            db.Path([db.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2)))

    def via(self, cell, bottom, top, x, y, columns=2, rows=2):
        """A kit via stack centred at (x, y). One via alone fails the least
        area of the metals between, so the least stack is 2 x 2."""
        stack = self.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        return self.place(cell, stack, x, y)

    # Records for the datasheet's route and current-density tables
    def route(self, cell, name, net, layer, length, width, pins=()):
        """A signal-path wire of the cell, length and width in um. pins names
        the schematic terminals at its far end, as (instance, terminal), for
        the bench that puts its resistance and inductance in series."""
        self.routes.append({"cell": cell.name, "name": name, "net": net, "layer": layer,
                            "length": float(length), "width": float(width), "pins": tuple(pins)})

    def carries(self, cell, net, what, layer, width, current):
        """A wire of the given width (um) that carries current (mA, the
        largest DC current of any state at 105 C)."""
        self.currents.append({"cell": cell.name, "net": net, "what": what, "layer": layer,
                              "width": float(width), "current": float(current)})

    def carries_via(self, cell, net, what, bottom, top, cuts, current):
        """A via stack from bottom to top with cuts cuts in each of its cut
        layers, carrying current (mA). The kit's stack holds one TopVia1
        however many cuts it has below, so a stack up to TopMetal1 is
        recorded in two parts, the TopVia1 from Metal5 apart."""
        if top == "TopMetal1" and bottom != "Metal5":
            raise ValueError(f"{cell.name} {net} ({what}): record the TopVia1 of a stack to TopMetal1 apart")
        self.currents.append({"cell": cell.name, "net": net, "what": what, "layer": f"{bottom}-{top}",
                              "cuts": int(cuts), "current": float(current)})

    def label(self, cell, layer, text, x, y):
        """A port name on Metal1 or Metal2 (layer "Metal1.text" or
        "Metal2.text"), over that metal of the port."""
        cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(db.Vector(um(x), um(y)))))

    def shapes(self, cell, layer):
        """Every shape of a layer in a cell and below it, merged."""
        return db.Region(cell.begin_shapes_rec(self.layer(layer))).merged()

    def write(self, cell, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)


# ------------------------------------------------------------------------------
# Tail DAC
# ------------------------------------------------------------------------------
DAC_UNIT = {"w": "30u", "l": "1u", "ng": 1}
DAC_UNIT_WIDTH = 1.68                # Activ across the unit
DAC_UNIT_HEIGHT = 30.0               # Activ along the unit (its w)
DAC_LEFT_STRIP = 0.15                # centres of the unit's Metal1 strips
DAC_RIGHT_STRIP = 1.53
DAC_GATE = (0.34, 1.34)              # gate poly across the unit
DAC_PITCH = 2.4                      # column pitch
DAC_COLUMNS = 40                     # active units a row
DAC_ROW_UNITS = {"g2": 20, "g1": 13, "g0b": 4, "g0a": 3}

# Drain buses between the active rows, bottom up, with their Metal2 heights.
# Each is sized for the larger share that it carries to either riser.
DAC_BUSES = [("g2", 2.4), ("g1", 2.0), ("g0b", 0.8), ("g0a", 0.8)]

# Steering pairs: group, width, fingers, finger width, inner edge from the
# centre line, and the risers that feed them (net, centre, width)
DAC_SWITCHES = [
    (2, "300u", 30, 10.0, 2.0, [("g2", 9.8, 4.0)]),
    (1, "195u", 20, 9.75, 20.0, [("g1", 25.25, 3.0)]),
    (0, "105u", 10, 10.5, 32.9, [("g0a", 34.3, 1.2), ("g0b", 37.0, 1.4)]),
]
DAC_FINGER_PITCH = 0.51              # nmos PCell finger pitch
DAC_RUNG = 1.6                       # lower device top to upper device bottom
DAC_STEER_LEVEL = {0: 2.0, 1: 5.0, 2: 8.0}  # steer lines over the lower device's bottom
DAC_GATE_BUS_PAST = 1.15             # gate bus poly past a pair's outer edge

# vss straps on Metal3 over the array (centre, width)
DAC_STRAPS = [(0.0, 3.0), (17.75, 2.5), (30.75, 2.5), (42.75, 2.5), (48.75, 2.5)]

# Largest DC current of any state at 105 C, mA: block bench core_currents.sp
# on the schematic at commit 72d8adc, over the eight steer words and four
# sign pairs, fast corner (above slow_hot in every branch). A group's figure
# holds for its drain bus, its risers and either steering pair.
DAC_CURRENT = {
    "unit":  0.102,
    "g0":    1.427,
    "g1":    2.641,
    "g2":    4.049,
    "tail":  8.031,
    "vss":   8.098,
}

# Steering device strips, drawn over the PCell's 0.16 um ones. A strip's
# current grows towards the end where it leaves the device, so each strip is
# widest over its exit third, where its neighbour, which leaves at the other
# end, is narrow. The middle width stays at 0.3 um, because a wider line
# needs the 0.22 um space of rule M1.e at the 0.51 um finger pitch.
DAC_STRIP_EXIT = 0.40                # exit third and on to the bus
DAC_STRIP_MIDDLE = 0.30              # middle third
DAC_STRIP_STAGGER = 0.15             # middle part to the neighbour's exit part

# Substrate ties inside the array and beside the steering pairs. The latch-up
# rule LU.b allows 20 um from every part of N+ Activ to a tie. A unit is 30 um
# long, so the ties at the vss bars of its source end cannot reach its drain
# end, and the upper steering devices end 26 um above the row of ties under
# the switch buses. A ptap1 0.3 um wide (Cnt.c around one column of
# contacts) stands in each gap between two columns of units, 0.21 um from
# either unit's Activ (Act.b): its pSD, 0.03 um over it (pSD.c1), then keeps
# 0.18 um from the N+ Activ (pSD.d) and 0.52 um from the thick-oxide gates
# (pSD.j1, 0.40 um).
# Every unit so has a tie along either side, the same for all of them.
DAC_TIE_WIDTH = 0.3
DAC_TIE_X = DAC_UNIT_WIDTH + 0.21    # a gap's tie from the unit on its left
DAC_SWITCH_TIE_OUTSIDE = 0.7         # outer tie past the tail bus's end


def dac_row_nets():
    """Nets of the lower row's 40 active units, left to right. Each column
    takes the group furthest behind its even share, which spreads every
    group along the row."""
    nets, placed = [], {net: 0 for net in DAC_ROW_UNITS}
    for column in range(DAC_COLUMNS):
        net = max(DAC_ROW_UNITS, key=lambda n: (DAC_ROW_UNITS[n] * (column + 1) / DAC_COLUMNS - placed[n],
                                                DAC_ROW_UNITS[n]))
        nets.append(net)
        placed[net] += 1
    return nets


def dac_strip(d, cell, x, y1, y2, width=0.16):
    d.box(cell, "Metal1", x - width / 2, y1, x + width / 2, y2)


def dac_via_bar(d, cell, bottom, top, x1, x2, y):
    """Via stacks of two rows along [x1, x2] at height y. Centres are put on
    a 10 nm grid, so every cut stays on the kit's 5 nm grid. Returns each
    stack's span and cut count."""
    x1, x2 = min(x1, x2), max(x1, x2)
    stacks = max(1, int((x2 - x1 + 0.6) // 4.6))
    width = (x2 - x1 - 0.6 * (stacks - 1)) / stacks
    columns = max(2, min(10, int((width + 0.12) // 0.41)))
    spans = []
    for index in range(stacks):
        centre = x1 + width / 2 + index * (width + 0.6)
        d.via(cell, bottom, top, round(centre, 2), round(y, 2), columns, 2)
        spans.append((centre - width / 2, centre + width / 2, columns * 2))
    return spans


def dac_peak_flow(sources, sinks):
    """Largest current along a straight bus fed at sources and drained at
    sinks, each a list of (x, mA)."""
    flow = peak = 0.0
    for _, current in sorted([*sources, *[(x, -current) for x, current in sinks]]):
        flow += current
        peak = max(peak, abs(flow))
    return peak


def dac_contacts(d, device, strips):
    """Contacts of one source or drain strip of a PCell device."""
    return d.shapes(device, "Cont").count() // strips


def dac_tied_gate(d, cell, x, edge, direction):
    """Gate of a dummy unit at origin x, taken to Metal1 past its Activ edge
    at edge (direction +1 upwards, -1 downwards); returns the contact's y."""
    centre = edge + 0.6 * direction
    d.box(cell, "GatPoly", x + DAC_GATE[0], edge, x + DAC_GATE[1], centre)
    d.via(cell, "GatPoly", "Metal1", x + 0.84, centre)
    return centre


def dac_switch_outer(switch):
    """Distance of a steering pair's outer edge from the centre line."""
    _, _, fingers, _, inner, _ = switch
    return inner + DAC_FINGER_PITCH * fingers + 0.3


def dac_switch_strip(d, cell, x, bottom, length, down, reach):
    """One source or drain strip of a steering device, leaving it downwards
    (down) or upwards and running on to reach. Returns the width of each
    part with the share of the strip's current at its exit end, exit first."""
    exit_part = round(round(length / 3 / 0.05) * 0.05, 2)
    top = bottom + length
    if down:
        dac_strip(d, cell, x, reach, bottom + exit_part, DAC_STRIP_EXIT)
        dac_strip(d, cell, x, bottom + exit_part, top - exit_part - DAC_STRIP_STAGGER, DAC_STRIP_MIDDLE)
    else:
        dac_strip(d, cell, x, top - exit_part, reach, DAC_STRIP_EXIT)
        dac_strip(d, cell, x, bottom + exit_part + DAC_STRIP_STAGGER, top - exit_part, DAC_STRIP_MIDDLE)
    return [(DAC_STRIP_EXIT, 1.0), (DAC_STRIP_MIDDLE, 1.0 - exit_part / length),
            (0.16, (exit_part + DAC_STRIP_STAGGER) / length)]


def dac_switch_pair(d, cell, side, switch, bus_top, lower, tail, nets, current):
    """One steering pair on one side (-1 the I side, +1 the Q side): the
    lower device on the group's drain bus, the upper one on the tail bus.
    Distances run outwards from the centre line. nets names the drain bus,
    the node between the devices and the tail; current is the group's.
    Returns the gate line's x and the strips (x, mA) that meet the drain
    bus and the tail bus."""
    group, width, fingers, finger_width, inner, _ = switch
    outer = dac_switch_outer(switch)
    upper = lower + finger_width + DAC_RUNG
    rung = (lower + finger_width + 0.3, upper - 0.3)

    def x(distance):
        return side * distance

    device = d.device("nmos", w=width, l="0.13u", ng=fingers)
    for y in (lower, upper):
        d.place(cell, device, min(x(inner), x(outer)), y)

    # strips, counted from the outer edge: even ones down, odd ones up; the
    # end strips take one finger, the others two
    strips = {"bus": [], "tail": []}
    for index in range(fingers + 1):
        centre = x(outer - 0.15 - DAC_FINGER_PITCH * index)
        share = current / fingers * (1 if index in (0, fingers) else 2)
        if index % 2 == 0:
            parts = dac_switch_strip(d, cell, centre, lower, finger_width, True, bus_top)
            dac_switch_strip(d, cell, centre, upper, finger_width, True, rung[1])
            strips["bus"].append((centre, share))
        else:
            dac_switch_strip(d, cell, centre, lower, finger_width, False, rung[0])
            dac_switch_strip(d, cell, centre, upper, finger_width, False, tail)
            strips["tail"].append((centre, share))
    d.box(cell, "Metal1", x(inner), rung[0], x(outer), rung[1])

    strip = 2 * current / fingers
    contacts = dac_contacts(d, device, fingers + 1)
    for net in nets:
        for part, (strip_width, fraction) in zip(("exit", "middle", "far"), parts):
            d.carries(cell, net, f"switch strip g{group}, {part} part", "Metal1", strip_width, strip * fraction)
        d.carries_via(cell, net, f"switch strip contacts g{group}", "Activ", "Metal1", contacts, strip)
    d.carries(cell, nets[1], f"switch rung g{group}", "Metal1", rung[1] - rung[0], strip)

    # gate buses under the lower device and over the upper one
    gate = x(outer + 0.8)
    buses = ((lower, lower - 0.9, lower - 0.35),
             (upper + finger_width, upper + finger_width + 0.35, upper + finger_width + 0.9))
    for edge, y1, y2 in buses:
        for index in range(fingers):
            near = outer - 0.34 - DAC_FINGER_PITCH * index
            d.box(cell, "GatPoly", x(near), edge, x(near - 0.13), (y1 + y2) / 2)
        d.box(cell, "GatPoly", x(outer + DAC_GATE_BUS_PAST), y1, x(inner + 0.34), y2)
        d.via(cell, "GatPoly", "Metal1", gate, (y1 + y2) / 2)
        d.via(cell, "Metal1", "Metal2", gate, (y1 + y2) / 2)
    d.box(cell, "Metal2", gate - 0.25, sum(buses[0][1:]) / 2, gate + 0.25, sum(buses[1][1:]) / 2)
    return gate, strips["bus"], strips["tail"]


def draw_dac(d, labels):
    """The DAC block; returns (cell, ports), ports mapping each port of the dac
    subcircuit to (metal layer, db.DBox) in the cell's own um."""
    cell = d.cell("dac")
    unit = d.device("nmosHV", **DAC_UNIT)
    half = (DAC_COLUMNS / 2 + 1) * DAC_PITCH
    edge = half + 2.0
    origins = [(column - DAC_COLUMNS / 2 - 1) * DAC_PITCH + (DAC_PITCH - DAC_UNIT_WIDTH) / 2
               for column in range(DAC_COLUMNS + 2)]
    lower_nets = dac_row_nets()
    upper_nets = lower_nets[::-1]

    # --------------------------------------------------------------------------
    # Heights, bottom up
    # --------------------------------------------------------------------------
    tie_bottom = (0.5, 1.5)
    dummy_low = 2.2
    vss_low = (dummy_low + DAC_UNIT_HEIGHT + 0.35, dummy_low + DAC_UNIT_HEIGHT + 1.9)
    poly_low = (vss_low[1] + 0.1, vss_low[1] + 0.65)
    row_low = poly_low[1] + 0.45
    channel = row_low + DAC_UNIT_HEIGHT
    bus_y, level = {}, channel + 0.5
    for net, height in DAC_BUSES:
        bus_y[net] = (level, level + height)
        level += height + 0.4
    row_high = level + 0.1
    poly_high = (row_high + DAC_UNIT_HEIGHT + 0.45, row_high + DAC_UNIT_HEIGHT + 1.0)
    vss_high = (poly_high[1] + 0.1, poly_high[1] + 1.65)
    dummy_high = vss_high[1] + 0.35
    tie_top = (dummy_high + DAC_UNIT_HEIGHT + 0.7, dummy_high + DAC_UNIT_HEIGHT + 1.7)
    switch_bus = (tie_top[1] + 0.6, tie_top[1] + 2.2)
    lower = switch_bus[1] + 1.2
    tail = lower + max(2 * switch[3] for switch in DAC_SWITCHES) + DAC_RUNG + 1.3
    top = tail + 3.0

    # --------------------------------------------------------------------------
    # Unit array: two active rows in a ring of dummies
    # --------------------------------------------------------------------------
    for x in origins:
        for y in (dummy_low, row_low, row_high, dummy_high):
            d.place(cell, unit, x, y)

    # dummy rows, every terminal on vss
    for x in origins:
        for strip in (DAC_LEFT_STRIP, DAC_RIGHT_STRIP):
            dac_strip(d, cell, x + strip, tie_bottom[1], dummy_low)
            dac_strip(d, cell, x + strip, dummy_low + DAC_UNIT_HEIGHT, vss_low[0] + 0.1)
            dac_strip(d, cell, x + strip, vss_high[1] - 0.1, dummy_high)
            dac_strip(d, cell, x + strip, dummy_high + DAC_UNIT_HEIGHT, tie_top[0])
        dac_tied_gate(d, cell, x, dummy_low + DAC_UNIT_HEIGHT, +1)
        dac_tied_gate(d, cell, x, dummy_high, -1)

    # dummy columns of the active rows; their gates reach the drain strip on
    # the channel side, because the gate line runs on the other side
    for x in (origins[0], origins[-1]):
        for strip in (DAC_LEFT_STRIP, DAC_RIGHT_STRIP):
            dac_strip(d, cell, x + strip, vss_low[1] - 0.1, row_low)
            dac_strip(d, cell, x + strip, row_high + DAC_UNIT_HEIGHT, vss_high[0] + 0.1)
        centre = dac_tied_gate(d, cell, x, channel, +1)
        d.box(cell, "Metal1", x + 0.84, centre - 0.25, x + DAC_RIGHT_STRIP + 0.08, centre + 0.25)
        dac_strip(d, cell, x + DAC_RIGHT_STRIP, channel, centre + 0.25)
        centre = dac_tied_gate(d, cell, x, row_high, -1)
        d.box(cell, "Metal1", x + DAC_LEFT_STRIP - 0.08, centre - 0.25, x + 0.84, centre + 0.25)
        dac_strip(d, cell, x + DAC_LEFT_STRIP, centre - 0.25, row_high)

    # active units; the upper row is the lower one turned by 180 degrees, so
    # its drain is the left strip and its gate and source face up
    for x, low_net, high_net in zip(origins[1:-1], lower_nets, upper_nets):
        dac_strip(d, cell, x + DAC_LEFT_STRIP, vss_low[1] - 0.1, row_low)
        d.box(cell, "GatPoly", x + DAC_GATE[0], poly_low[0], x + DAC_GATE[1], row_low)
        drain = sum(bus_y[low_net]) / 2
        dac_strip(d, cell, x + DAC_RIGHT_STRIP, channel, drain)
        d.via(cell, "Metal1", "Metal2", x + DAC_RIGHT_STRIP, drain)

        source = row_high + DAC_UNIT_HEIGHT
        dac_strip(d, cell, x + DAC_RIGHT_STRIP, source, vss_high[0] + 0.1)
        d.box(cell, "GatPoly", x + DAC_GATE[0], source, x + DAC_GATE[1], poly_high[1])
        drain = sum(bus_y[high_net]) / 2
        dac_strip(d, cell, x + DAC_LEFT_STRIP, drain, row_high)
        d.via(cell, "Metal1", "Metal2", x + DAC_LEFT_STRIP, drain)

    # --------------------------------------------------------------------------
    # Gate line, drain buses, vss and substrate ties
    # --------------------------------------------------------------------------
    gate_x = -half - 1.1
    for y1, y2 in (poly_low, poly_high):
        d.box(cell, "GatPoly", gate_x - 0.35, y1, origins[-2] + DAC_GATE[1], y2)
        d.via(cell, "GatPoly", "Metal1", gate_x, (y1 + y2) / 2)
        d.via(cell, "Metal1", "Metal2", gate_x, (y1 + y2) / 2)
    d.box(cell, "Metal2", gate_x - 0.25, sum(poly_low) / 2, gate_x + 0.25, sum(poly_high) / 2)
    ndac_y = sum(bus_y["g1"]) / 2
    ndac = db.DBox(-edge, ndac_y - 0.5, gate_x + 0.25, ndac_y + 0.5)
    d.box(cell, "Metal2", ndac.left, ndac.bottom, ndac.right, ndac.top)

    for y1, y2 in bus_y.values():
        d.box(cell, "Metal2", origins[1] - 0.3, y1, origins[-2] + DAC_UNIT_WIDTH + 0.3, y2)

    # unit drains along each bus and sources along each vss bar
    drains = {net: [] for net in DAC_ROW_UNITS}
    sources = {"vss_low": [], "vss_high": []}
    for x, low_net, high_net in zip(origins[1:-1], lower_nets, upper_nets):
        drains[low_net].append(x + DAC_RIGHT_STRIP)
        drains[high_net].append(x + DAC_LEFT_STRIP)
        sources["vss_low"].append(x + DAC_LEFT_STRIP)
        sources["vss_high"].append(x + DAC_RIGHT_STRIP)
    unit_current = DAC_CURRENT["unit"]
    for net, (y1, y2) in bus_y.items():
        group = net[:2]
        d.carries(cell, group, f"unit drain strip {net}", "Metal1", 0.16, unit_current)
        d.carries_via(cell, group, f"unit drain via {net}", "Metal1", "Metal2", 4, unit_current)
        d.carries_via(cell, group, f"unit contacts {net}", "Activ", "Metal1", dac_contacts(d, unit, 2), unit_current)
    d.carries(cell, "vss", "unit source strip", "Metal1", 0.16, unit_current)

    tie = d.device("ptap1", w=f"{2 * half:.2f}u", l="0.78u")
    for y1, y2 in (tie_bottom, vss_low, vss_high, tie_top):
        d.box(cell, "Metal1", -half, y1, half, y2)
    for y in (tie_bottom[0] + 0.1, vss_low[0] + 0.75, vss_high[1] - 1.53, tie_top[0] + 0.1):
        d.place(cell, tie, -half, y)
    d.box(cell, "ThickGateOx", -edge + 0.1, tie_bottom[0] - 0.3, edge - 0.1, tie_top[1] + 0.3)

    # a tie in each gap between two columns of the active rows, taken on
    # Metal1 over the gate line to the vss bar at the unit's source end
    gap_tie = d.device("ptap1", w=f"{DAC_TIE_WIDTH}u", l=f"{DAC_UNIT_HEIGHT}u")
    for x in origins[:-1]:
        centre = x + DAC_TIE_X + DAC_TIE_WIDTH / 2
        d.place(cell, gap_tie, x + DAC_TIE_X, row_low)
        dac_strip(d, cell, centre, vss_low[1] - 0.1, row_low + 0.3)
        d.place(cell, gap_tie, x + DAC_TIE_X, row_high)
        dac_strip(d, cell, centre, row_high + DAC_UNIT_HEIGHT - 0.3, vss_high[0] + 0.1)

    rail = db.DBox(-edge, 0.0, edge, 10.0)
    d.box(cell, "Metal3", rail.left, rail.bottom, rail.right, rail.top)
    dac_via_bar(d, cell, "Metal1", "Metal3", -half, half, sum(tie_bottom) / 2)
    d.carries(cell, "vss", "rail", "Metal3", rail.height(), DAC_CURRENT["vss"])
    straps = sorted((x, width) for centre, width in DAC_STRAPS for x in {-centre, centre})
    for index, (x, width) in enumerate(straps):
        d.box(cell, "Metal3", x - width / 2, rail.top - 1.0, x + width / 2, vss_high[1])
        # Each strap is given every unit up to its neighbours, which bounds
        # the share that it takes from the bar on either side.
        before = straps[index - 1][0] if index > 0 else -edge
        after = straps[index + 1][0] if index + 1 < len(straps) else edge
        strap_current = 0.0
        for row, (y1, y2) in (("vss_low", vss_low), ("vss_high", vss_high)):
            spans = dac_via_bar(d, cell, "Metal1", "Metal3", x - width / 2, x + width / 2, (y1 + y2) / 2)
            reached = sum(before < source < after for source in sources[row]) * unit_current
            segment = max(sum(x < source < after for source in sources[row]),
                          sum(before < source < x for source in sources[row])) * unit_current
            strap_current += reached
            d.carries(cell, "vss", f"{row} bar", "Metal1", y2 - y1, segment)
            d.carries_via(cell, "vss", f"{row} bar to strap", "Metal1", "Metal3",
                          min(cuts for _, _, cuts in spans), reached)
        d.carries(cell, "vss", "strap", "Metal3", width, strap_current)

    # --------------------------------------------------------------------------
    # Steering switches, I side on the left, Q side mirrored on the right
    # --------------------------------------------------------------------------
    reach = max(dac_switch_outer(switch) for switch in DAC_SWITCHES) + 1.2
    inner = min(switch[4] for switch in DAC_SWITCHES)
    ports = {"vss": ("Metal3", rail), "ndac": ("Metal2", ndac)}
    for side, tail_name, steer_name in ((-1, "tail_i", "steer"), (+1, "tail_q", "steerb")):
        tail_strips = []
        for switch in DAC_SWITCHES:
            group, _, _, _, near, risers = switch
            net = f"g{group}"
            current = DAC_CURRENT[net]
            far = dac_switch_outer(switch)
            d.box(cell, "Metal1", side * near, switch_bus[0], side * far, switch_bus[1])
            d.box(cell, "Metal3", side * near, switch_bus[0], side * far, switch_bus[1])
            spans = dac_via_bar(d, cell, "Metal1", "Metal3", side * near, side * far, sum(switch_bus) / 2)
            d.carries_via(cell, net, f"switch bus vias g{group}", "Metal1", "Metal3",
                          min(cuts for _, _, cuts in spans), current)

            # risers from the drain channel; group 0's two subgroups join here
            units = sum(len(drains[bus]) for bus, _, _ in risers)
            feeds = []
            for bus, centre, riser in risers:
                x1, x2 = side * (centre - riser / 2), side * (centre + riser / 2)
                d.box(cell, "Metal3", x1, bus_y[bus][0], x2, switch_bus[1])
                spans = dac_via_bar(d, cell, "Metal2", "Metal3", x1, x2, sum(bus_y[bus]) / 2)
                share = current * len(drains[bus]) / units
                flow = dac_peak_flow([(x, share / len(drains[bus])) for x in drains[bus]], [(side * centre, share)])
                d.carries(cell, net, f"drain bus {bus}", "Metal2", bus_y[bus][1] - bus_y[bus][0], flow)
                d.carries(cell, net, f"riser {bus}", "Metal3", riser, share)
                d.carries_via(cell, net, f"riser vias {bus}", "Metal2", "Metal3",
                              min(cuts for _, _, cuts in spans), share)
                feeds.append((side * centre, share))

            rung = f"{'si' if side < 0 else 'sq'}{group}"
            gate, bus_strips, strips = dac_switch_pair(d, cell, side, switch, switch_bus[1], lower, tail,
                                                       (net, rung, tail_name), current)
            tail_strips += strips
            height = switch_bus[1] - switch_bus[0]
            d.carries(cell, net, f"switch bus g{group}", "Metal3", height, dac_peak_flow(feeds, bus_strips))
            d.carries(cell, net, f"switch bus g{group}, between vias", "Metal1", height,
                      max(share for _, share in bus_strips))
            steer = lower + DAC_STEER_LEVEL[group]
            d.via(cell, "Metal2", "Metal3", gate, steer)
            line = db.DBox(side * edge, steer - 0.31, gate, steer + 0.31)
            d.box(cell, "Metal3", line.left, line.bottom, line.right, line.top)
            name = f"{steer_name}{group}"
            ports[name] = ("Metal3", db.DBox(side * edge, line.bottom, side * (edge - 1.0), line.top))
            if labels:
                d.label(cell, "Metal2.text", name, gate, steer)

        # tail bus over the upper devices; each stack is given every strip
        # that ends within its span or the gaps beside it
        d.box(cell, "Metal1", side * inner, tail, side * reach, tail + 1.2)
        spans = dac_via_bar(d, cell, "Metal1", "Metal3", side * inner, side * reach, tail + 0.6)
        bus = db.DBox(side * inner, tail, side * reach, top)
        d.box(cell, "Metal3", bus.left, bus.bottom, bus.right, bus.top)
        ports[tail_name] = ("Metal3", bus)
        stacks = [(cuts, sum(share for x, share in tail_strips if x1 - 0.6 <= x <= x2 + 0.6))
                  for x1, x2, cuts in spans]
        cuts, current = max(stacks, key=lambda stack: stack[1] / stack[0])
        d.carries_via(cell, tail_name, "tail bus vias", "Metal1", "Metal3", cuts, current)
        d.carries(cell, tail_name, "tail bus, between vias", "Metal1", 1.2, max(share for _, share in tail_strips))
        d.carries(cell, tail_name, "tail bus", "Metal3", bus.width(), DAC_CURRENT["tail"])
        if labels:
            d.label(cell, "Metal1.text", tail_name, side * (inner + reach) / 2, tail + 0.6)

    # Ties beside the steering pairs, from the lower devices' bottom to the
    # top of the tallest upper device: one on the centre line, one in each
    # gap between two groups (past the gate line's poly) and one past the
    # tail bus's end on either side, each taken down on Metal1 to the row of
    # ties under the switch buses, through the gaps between those buses
    top_device = lower + DAC_RUNG + 2 * max(switch[3] for switch in DAC_SWITCHES)
    switch_tie = d.device("ptap1", w=f"{DAC_TIE_WIDTH}u", l=f"{top_device - lower:.2f}u")
    groups = sorted(DAC_SWITCHES, key=lambda switch: switch[4])
    centres = [(dac_switch_outer(before) + DAC_GATE_BUS_PAST + after[4]) / 2
               for before, after in zip(groups, groups[1:])]
    centres = [0.0] + [side * x for x in (*centres, reach + DAC_SWITCH_TIE_OUTSIDE) for side in (-1, 1)]
    for x in centres:
        x = round(x / 0.005) * 0.005
        d.place(cell, switch_tie, x - DAC_TIE_WIDTH / 2, lower)
        dac_strip(d, cell, x, tie_top[1] - 0.1, lower + 0.3)

    if labels:
        d.label(cell, "Metal1.text", "vss", 0.0, sum(tie_bottom) / 2)
        d.label(cell, "Metal2.text", "ndac", gate_x, ndac_y)
    return cell, ports


# ------------------------------------------------------------------------------
# Gilbert-cell VGA
# ------------------------------------------------------------------------------
# The cell is drawn about its own axis x = 0, the p side on the left. Every
# helper below takes p-side coordinates and a side (-1 p, +1 n); the n side is
# the mirror image.
VGA_EDGE = 55.5                 # half width, set by the 16-unit trim row
VGA_INNER = 5.8                 # resistors start this far from the axis
VGA_TRUNK = (-16.5, -5.8)       # p emitter trunk on Metal3
VGA_TRUNK_TOP = -18.9           # trunk's left edge under the lower pair
VGA_TRIM = [("t4", 16), ("t3", 8), ("t2", 4), ("t1", 2), ("t0", 1), ("tx1", 1), ("tx2", 1)]
VGA_SWITCH_FINGER = 2.5         # trim switch finger, one a unit
VGA_CAP = (1.5, 1.5)            # trim capacitor of one unit, w and l
VGA_CAP_PIECE = 4               # units in one capacitor, for its gate poly
VGA_CAP_GAP = 5.0               # between pieces: two gate tabs and a tie
VGA_CAP_INNER = 6.5             # capacitors' inner Activ end from the axis
VGA_FOLLOWER_X = 4.5            # follower emitters from the axis
VGA_LOWER_X = -19.15            # first emitter of the p lower pair
VGA_FP_RISER = -23.0            # sink drain riser, Metal4
VGA_TAIL = 5.0                  # tail riser width on the axis, Metal4
VGA_MIM = (22.0, 22.0)          # follower capacitor, w and l
VGA_PLATE_STRAP = 36.0          # bottom plate straps to the rail, Metal4
VGA_QUAD_NX = 2                 # each quad device is two of these
VGA_FEED = 0.6                  # follower base feeds, narrow for the filter's load
VGA_VCF_X = -27.0               # vcf riser, TopMetal1
VGA_ON_X = 16.0                 # output risers, inner half
VGA_OP_X = 23.0
VGA_OUT_RISER = 2.2             # output risers, 4 mA
VGA_BUS_SPLIT = {"on": 4.0, "op": 7.3}  # output buses narrow left of these

# Largest DC current of any state at 105 C, mA, from the same run as
# DAC_CURRENT; a quad figure is one half device's
VGA_CURRENT = {"tail": 8.031, "lower": 4.015, "quad": 2.003, "follower": 1.145}


def vga_x(side, x):
    return x if side < 0 else -x


def vga_box(d, cell, side, layer, x1, y1, x2, y2):
    d.box(cell, layer, vga_x(side, x1), y1, vga_x(side, x2), y2)


def vga_fill(d, cell, side, bottom, top, x1, y1, x2, y2):
    """The largest via stack that fits inside the box."""
    columns = max(1, int((abs(x2 - x1) + 0.12) / 0.41))
    rows = max(1, int((abs(y2 - y1) + 0.12) / 0.41))
    # The kit widens the column pitch to 0.48 um in arrays over 3 x 3 (V1.b1)
    if rows > 3 and columns > 3:
        columns = max(3, int((abs(x2 - x1) + 0.19) / 0.48))
    x = round((x1 + x2) / 0.01) * 0.005
    y = round((y1 + y2) / 0.01) * 0.005
    d.via(cell, bottom, top, vga_x(side, x), y, columns, rows)
    return columns * rows


def vga_place(d, cell, side, device, x, y):
    if side < 0:
        d.place(cell, device, x, y)
    else:
        d.place(cell, device, -x, y, rotation=180, mirror=True)


def vga_boxes(d, device, layer):
    """Merged shapes of one layer of a PCell in its own um, left to right."""
    dbu = d.layout.dbu
    return sorted((polygon.bbox().to_dtype(dbu) for polygon in d.shapes(device, layer).each()),
                  key=lambda box: (box.left, box.bottom))


def vga_npn(d, cell, side, nx, x, y):
    """An npn13G2 with its emitter on the axis of the first finger at (x, y).
    The collector bar is widened upwards into a plate and stacked to Metal3
    over the device, the emitter bar stacked to Metal3 in place. Returns the
    terminal boxes in p-side coordinates."""
    device = d.device("npn13G2", Nx=nx)
    vga_place(d, cell, side, device, x, y)
    shift = db.DVector(x, y)
    metal1 = vga_boxes(d, device, "Metal1")
    base = min(metal1, key=lambda box: box.bottom).moved(shift)
    collector = max(metal1, key=lambda box: box.top).moved(shift)
    emitter = vga_boxes(d, device, "Metal2")[0].moved(shift)

    vga_box(d, cell, side, "Metal1", collector.left, collector.bottom, collector.right, y + 3.6)
    collector_cuts = vga_fill(d, cell, side, "Metal1", "Metal3", collector.left, y + 1.7, collector.right, y + 3.5)
    emitter_cuts = vga_fill(d, cell, side, "Metal2", "Metal3", emitter.left, emitter.bottom, emitter.right, emitter.top)
    return {"base": base, "collector": collector, "emitter": emitter,
            "collector_cuts": collector_cuts, "emitter_cuts": emitter_cuts}


def vga_sink(d, cell, side, x, y, strap_left):
    """A follower sink with its lower left corner of Activ at (x, y): drains
    up to a comb under the fp strap, sources down to a comb under the vss
    strap, gate contact past the inner end."""
    device = d.device("nmosHV", w="100u", l="0.5u", ng=20)
    vga_place(d, cell, side, device, x, y)
    activ = vga_boxes(d, device, "Activ")[0].moved(db.DVector(x, y))
    strips = [box.moved(db.DVector(x, y)) for box in vga_boxes(d, device, "Metal1")]
    right, top = activ.right, activ.top
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            vga_box(d, cell, side, "Metal1", strip.left, y - 1.1, strip.right, strip.bottom)
        else:
            vga_box(d, cell, side, "Metal1", strip.left, strip.top, strip.right, top + 0.45)

    # Gate bar under the fingers
    # The kit draws no gate contact on nmosHV and its thick oxide ends 0.52 um
    # below Activ, so the oxide is widened over the bar and the contact.
    vga_box(d, cell, side, "GatPoly", x + 0.34, y - 0.8, right + 0.9, y - 0.18)
    vga_box(d, cell, side, "ThickGateOx", x - 0.27, y - 1.3, right + 1.4, top + 0.52)
    d.via(cell, "GatPoly", "Metal2", vga_x(side, right + 0.6), y - 0.5)

    # Source comb and vss strap
    vga_box(d, cell, side, "Metal1", x, y - 1.6, right, y - 1.1)
    vga_fill(d, cell, side, "Metal1", "Metal2", x, y - 1.6, right, y - 1.1)
    vga_box(d, cell, side, "Metal2", strap_left, y - 2.2, right, y - 1.1)

    # Drain comb and fp strap
    vga_box(d, cell, side, "Metal1", x, top + 0.45, right, top + 0.95)
    vga_fill(d, cell, side, "Metal1", "Metal2", x, top + 0.45, right, top + 0.95)
    vga_box(d, cell, side, "Metal2", x, top + 0.45, right, top + 1.45)


def vga_switch(d, cell, units, y_center):
    """A trim switch on the axis, turned so that its fingers run across the
    cell: even strips go to the p comb, odd strips to the n comb, and a poly
    frame round three sides joins the gates to one contact below. Returns
    the bottom and top of its Activ."""
    half = VGA_SWITCH_FINGER / 2
    device = d.device("nmos", w=f"{VGA_SWITCH_FINGER * units:g}u", l="0.13u", ng=units)
    length = vga_boxes(d, device, "Activ")[0].width()
    bottom = y_center - length / 2
    d.place(cell, device, half, bottom, rotation=90)
    turn = db.DTrans(1, False, db.DVector(half, bottom))
    strips = sorted((box.transformed(turn) for box in vga_boxes(d, device, "Metal1")),
                    key=lambda box: box.bottom)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            d.box(cell, "Metal1", -4.78, strip.bottom, strip.left, strip.top)
        else:
            d.box(cell, "Metal1", strip.right, strip.bottom, 4.78, strip.top)

    # Poly frame and gate contact
    frame = (half + 0.18, half + 0.5)
    d.box(cell, "GatPoly", -frame[1], bottom - 0.95, -frame[0], bottom + length - 0.3)
    d.box(cell, "GatPoly", frame[0], bottom - 0.95, frame[1], bottom + length - 0.3)
    d.box(cell, "GatPoly", -frame[1], bottom - 0.95, frame[1], bottom - 0.25)
    d.via(cell, "GatPoly", "Metal2", 0, bottom - 0.6)
    return bottom, bottom + length


def vga_turned(d, cell, side, device, x, y):
    """A PCell turned by 90 degrees with its origin at p-side (x, y), so that
    its fingers run along the row; the n side is its mirror image."""
    if side < 0:
        d.place(cell, device, x, y, rotation=90)
    else:
        d.place(cell, device, -x, y, rotation=90, mirror=True)


def vga_trim_capacitors(d, cell, units, activ, line):
    """The emitter capacitors of a branch, in pieces of at most
    VGA_CAP_PIECE units, turned so that each gate runs along the row with
    its Activ bottom at activ, and each end of a gate a poly tab down to the
    gate line at line. Returns the top of the Activ and the bottom of the
    upper strip's pad, where the emitter plate may begin."""
    piece = min(units, VGA_CAP_PIECE)
    for index in range(units // piece):
        top, base = vga_trim_capacitor(d, cell, piece, -VGA_CAP_INNER - index * (VGA_CAP[0] * piece + VGA_CAP_GAP),
                                       activ, line)
    return top, base


def vga_trim_capacitor(d, cell, units, inner, activ, line):
    """One capacitor a side, its Activ from inner outwards."""
    capacitor = d.device("nmos", w=f"{VGA_CAP[0] * units:g}u", l=f"{VGA_CAP[1]:g}u", ng=1)
    strips = vga_boxes(d, capacitor, "Metal1")
    poly = vga_boxes(d, capacitor, "GatPoly")[0]
    end = -poly.bottom                     # gate past the Activ ends
    outer = inner - VGA_CAP[0] * units
    gate = (activ + poly.left, activ + poly.right)
    low = (activ - 0.35, activ + strips[0].right)
    high = (activ + strips[-1].left, activ + strips[-1].left + 0.45)
    tie = d.device("ptap1", w="1u", l="1u")
    for side in (-1, 1):
        vga_turned(d, cell, side, capacitor, inner, activ)

        # Strips. The lower one, beside the gate line, joins the upper one
        # on Metal1 round both ends of the gate, so that no emitter metal
        # runs along the gate line; only the upper one rises to the plate.
        vga_box(d, cell, side, "Metal1", outer, low[0], inner, low[1])
        vga_box(d, cell, side, "Metal1", outer, high[0], inner, high[1])
        vga_fill(d, cell, side, "Metal1", "Metal2", outer, high[0], inner, high[1])
        for x in (outer - 0.5, inner):
            vga_box(d, cell, side, "Metal1", x, low[0], x + 0.5, high[1])

        # Gate tabs. The gate is contacted at both ends, which quarters the
        # poly resistance in series with the long capacitors.
        for x1, x2, tab in ((outer - end - 0.7, outer, outer - end - 0.7), (inner, inner + end + 0.7, inner + end)):
            vga_box(d, cell, side, "GatPoly", x1, gate[0], x2, gate[1])
            vga_box(d, cell, side, "GatPoly", tab, line - 0.35, tab + 0.7, gate[1])
            vga_stack(d, cell, side, "GatPoly", "Metal2", tab + 0.35, line)

        # Substrate tie beyond the outer tab (LU.b)
        d.place(cell, tie, vga_x(side, outer - end - 1.7) - 0.5, (gate[0] + gate[1]) / 2 - 0.5)
    return activ + vga_boxes(d, capacitor, "Activ")[0].width(), high[0]


def vga_trim(d, cell, gate, units, floor, ports):
    """One trim branch in a row whose lowest edge is at floor: rp left of the
    switch, rn right of it, both resistors with their emitter terminal below
    and their switch terminal above, and the emitter capacitors under the
    emitter plates. Returns the top of the row and the plates' centre."""
    width = 3.0 * units
    plate = 1.0 + units / 8
    left = -VGA_INNER - width
    switch = d.device("nmos", w=f"{VGA_SWITCH_FINGER * units:g}u", l="0.13u", ng=units)
    length = vga_boxes(d, switch, "Activ")[0].width()

    # The capacitors lie under the emitter plate, just over the gate line,
    # and the plate begins over their upper strips. Where the resistor
    # reaches past the trunk, the plate is kept as tall as that of a branch
    # without capacitors, so the plate resistance from the resistor head to
    # the trunk stays as it was. The capacitors' Activ keeps 0.3 um from
    # the resistor's pSD, which reaches 0.61 um below the resistor.
    line = floor + 0.3
    activ, base = vga_trim_capacitors(d, cell, units, floor + 1.19, line)
    y = max(activ + 0.91, floor + 2.405 + length / 2)
    if left < VGA_TRUNK[0]:
        y = max(y, base + 0.38 + plate)
    bottom, top = vga_switch(d, cell, units, y + 0.345)

    # The switches are N+ Activ far from the rail, so each gets a substrate
    # tie of its own under the gate line (latch-up rule LU.b).
    d.place(cell, d.device("ptap1", w="3u", l="1u"), -1.5, floor + 0.3)

    # Resistors, terminal plates and combs
    resistor = d.device("rppd", w=f"{width:g}u", l="0.69u", b=0)
    for side in (-1, 1):
        vga_place(d, cell, side, resistor, left, y)
        vga_fill(d, cell, side, "Metal1", "Metal2", left + 0.02, y - 0.43, -VGA_INNER - 0.02, y - 0.13)
        vga_box(d, cell, side, "Metal2", left, base, -VGA_INNER, y - 0.18)
        vga_fill(d, cell, side, "Metal2", "Metal3", max(left, VGA_TRUNK[0]), base, -VGA_INNER, y - 0.18)
        vga_fill(d, cell, side, "Metal1", "Metal2", left + 0.02, y + 0.82, -VGA_INNER - 0.02, y + 1.12)
        vga_box(d, cell, side, "Metal2", left, y + 0.87, -4.78, y + 1.07 + plate)
        vga_box(d, cell, side, "Metal1", -5.28, min(bottom, y + 0.87), -4.78, max(top, y + 1.07 + plate))
        vga_fill(d, cell, side, "Metal1", "Metal2", -5.28, y + 0.87, -4.78, y + 1.07 + plate)

    # Gate line to the outer edge. It runs on across the n half too, where
    # the n capacitor's gate meets it as the p one's does on the p half.
    d.path(cell, "Metal2", 0.6, [(0, bottom - 0.6), (0, line)])
    d.path(cell, "Metal2", 0.6, [(-VGA_EDGE + 0.3, line), (VGA_EDGE - 1.8, line)])
    ports[gate] = ("Metal2", db.DBox(-VGA_EDGE, line - 0.3, -VGA_EDGE + 1.5, line + 0.3))
    return max(top, y + 1.07 + plate), (base + y - 0.18) / 2


def vga_stack(d, cell, side, bottom, top, x, y, columns=2, rows=2):
    """A via stack centred at p-side (x, y), on a 5 nm grid."""
    d.via(cell, bottom, top, round(vga_x(side, x) / 0.005) * 0.005, round(y / 0.005) * 0.005, columns, rows)


def vga_quad_columns(d):
    """Origins of the four quad columns, left to right; each half device is
    Nx=2, and the columns are 1 um apart."""
    outline = d.device("npn13G2", Nx=VGA_QUAD_NX).dbbox()
    pitch = outline.width() + 1.0
    centre = outline.center().x
    return [(index - 1.5) * pitch - centre for index in range(4)], outline


def draw_vga(d, labels):
    """One VGA (the I cell; the Q cell is its mirror image); returns
    (cell, ports) as draw_dac does."""
    cell = d.cell("gilbert_vga")
    edge = VGA_EDGE
    ports = {}
    texts = {}
    current = VGA_CURRENT

    # ------------------------------------------------------------------
    # vss rail and substrate ties
    # ------------------------------------------------------------------
    d.box(cell, "Metal3", -edge, 0, edge, 3)
    tie = d.device("ptap1", w="1u", l="1u")
    for x in (-50, -35, -15, 15, 35, 50):
        d.place(cell, tie, x - 0.5, 1.0)
        d.via(cell, "Metal1", "Metal3", x, 1.5)
    ports["vss"] = ("Metal3", db.DBox(-edge, 0, edge, 3))

    # ------------------------------------------------------------------
    # Follower sinks, beside the rail
    # ------------------------------------------------------------------
    # The sinks hang on the follower emitters as DC sources, so they sit
    # far from the RF devices and reach them on Metal4.
    y_sink = 6.2
    for side in (-1, 1):
        vga_sink(d, cell, side, -27.6, y_sink, strap_left=-31.5)
        vga_fill(d, cell, side, "Metal2", "Metal3", -31.5, y_sink - 2.2, -29.5, y_sink - 1.1)
        vga_box(d, cell, side, "Metal3", -31.5, 0, -29.5, y_sink - 1.1)
        d.carries(cell, "vss", "sink source strap", "Metal2", 1.1, current["follower"])
    d.path(cell, "Metal2", 0.6, [(-edge + 0.3, y_sink - 0.5), (edge - 1.8, y_sink - 0.5)])
    ports["nfol"] = ("Metal2", db.DBox(-edge, y_sink - 0.8, -edge + 1.5, y_sink - 0.2))
    texts["vss"] = (-30.5, y_sink - 1.65)
    fp_strap = y_sink + 5.0 + 0.95       # centre of the drain strap

    # ------------------------------------------------------------------
    # Trim branches, smallest lowest
    # ------------------------------------------------------------------
    floor = y_sink + 5.0 + 1.45 + 1.2
    trim_floor = floor
    trim_plates = {}
    for gate, units in reversed(VGA_TRIM):
        top, trim_plates[gate] = vga_trim(d, cell, gate, units, floor, ports)
        # Rows start on a 10 nm grid, which keeps the cell's height on it.
        # The core centres its via fills on that grid, and a tight fill
        # shifted by 5 nm drops to 2 x 2 cuts.
        floor = math.ceil(round(top * 100, 3)) / 100 + 1.0

    # ------------------------------------------------------------------
    # Degeneration, between the 16-unit trim and the lower pair
    # ------------------------------------------------------------------
    # The tail rises on Metal4 along the axis and enters the spreader at its
    # centre, so it divides evenly between the two resistors.
    spread = (floor, floor + 2.4)
    y_deg = spread[1] + 0.6
    degeneration = d.device("rppd", w="22.3u", l="0.5u", b=0)
    left = -VGA_INNER - 22.3
    d.box(cell, "Metal2", left, spread[0], -left, y_deg - 0.18)
    ep_top = y_deg + 2.6
    for side in (-1, 1):
        vga_place(d, cell, side, degeneration, left, y_deg)
        vga_fill(d, cell, side, "Metal1", "Metal2", left + 0.02, y_deg - 0.43, -VGA_INNER - 0.02, y_deg - 0.13)
        vga_fill(d, cell, side, "Metal1", "Metal2", left + 0.02, y_deg + 0.63, -VGA_INNER - 0.02, y_deg + 0.93)
        vga_box(d, cell, side, "Metal2", left, y_deg + 0.68, -VGA_INNER, ep_top)
        vga_fill(d, cell, side, "Metal2", "Metal3", VGA_TRUNK[0], y_deg + 1.2, VGA_TRUNK[1], ep_top - 0.1)
    d.box(cell, "Metal4", -VGA_TAIL / 2, 0, VGA_TAIL / 2, spread[1])
    cuts = vga_fill(d, cell, -1, "Metal2", "Metal4", -VGA_TAIL / 2 + 0.1, spread[0] + 0.1, VGA_TAIL / 2 - 0.1,
                    spread[1] - 0.1)
    ports["tail"] = ("Metal4", db.DBox(-VGA_TAIL / 2, 0, VGA_TAIL / 2, 3))
    texts["tail"] = (0, sum(spread) / 2)
    d.carries(cell, "tail", "riser", "Metal4", VGA_TAIL, current["tail"])
    d.carries_via(cell, "tail", "riser to spreader", "Metal2", "Metal4", cuts, current["tail"])
    d.carries(cell, "tail", "spreader", "Metal2", y_deg - 0.18 - spread[0], current["tail"] / 2)

    # ------------------------------------------------------------------
    # Lower pair and followers
    # ------------------------------------------------------------------
    # Each follower sits inboard of its lower pair, so both base feeds from
    # the outer edge stay short and equal, and the capacitor below feeds the
    # two collectors alike.
    y_bn = ep_top + 1.1
    y_bp = y_bn + 1.6
    y_pair = y_bp + 2.4 + 4.0
    y_fp = y_pair - 2.5
    mim_w, mim_l = VGA_MIM
    mim_y = y_pair - 1.6 - mim_l
    x_follower = -VGA_FOLLOWER_X
    x_tie = (x_follower + d.device("npn13G2", Nx=1).dbbox().left
             + VGA_LOWER_X + d.device("npn13G2", Nx=4).dbbox().right) / 2
    drops = {}
    for side in (-1, 1):
        follower = vga_npn(d, cell, side, 1, x_follower, y_pair)
        lower = vga_npn(d, cell, side, 4, VGA_LOWER_X, y_pair)

        # ep trunk from the degeneration straight up to the emitters
        emitter = lower["emitter"]
        vga_box(d, cell, side, "Metal3", VGA_TRUNK[0], trim_floor, VGA_TRUNK[1], y_deg + 2.0)
        vga_box(d, cell, side, "Metal3", VGA_TRUNK_TOP, y_deg + 1.2, min(VGA_TRUNK[1], emitter.right), emitter.top)

        # fp: follower emitter, lower base and the sink, on Metal4
        vga_fill(d, cell, side, "Metal3", "Metal4", follower["emitter"].left, follower["emitter"].bottom,
                 follower["emitter"].right, follower["emitter"].top)
        vga_box(d, cell, side, "Metal4", follower["emitter"].left, y_fp - 0.4, follower["emitter"].right,
                follower["emitter"].top)
        x_base = lower["base"].left + 0.52
        vga_box(d, cell, side, "Metal1", x_base - 0.5, y_fp - 0.4, x_base + 0.5, lower["base"].top)
        vga_stack(d, cell, side, "Metal1", "Metal4", x_base, y_fp)
        vga_box(d, cell, side, "Metal4", VGA_FP_RISER - 0.5, y_fp - 0.4, follower["emitter"].right, y_fp + 0.4)
        vga_box(d, cell, side, "Metal4", VGA_FP_RISER - 0.5, fp_strap - 0.5, VGA_FP_RISER + 0.5, y_fp + 0.4)
        vga_fill(d, cell, side, "Metal2", "Metal4", VGA_FP_RISER - 0.5, fp_strap - 0.5, VGA_FP_RISER + 0.5,
                 fp_strap + 0.5)
        ep, fp = ("ep", "fp") if side < 0 else ("en", "fn")
        d.carries(cell, fp, "sink riser", "Metal4", 1.0, current["follower"])
        d.carries(cell, fp, "emitter bar", "Metal4", 0.8, current["follower"])
        d.carries_via(cell, fp, "follower emitter", "Metal2", "Metal3", follower["emitter_cuts"], current["follower"])
        d.carries(cell, ep, "trunk", "Metal3", VGA_TRUNK[1] - VGA_TRUNK[0], current["lower"])
        d.carries_via(cell, ep, "lower emitter", "Metal2", "Metal3", lower["emitter_cuts"], current["lower"])
        d.carries(cell, "vss", "sink strip", "Metal1", 0.16, 2 * current["follower"] / 20)

        # Emitter network routes, each branch from the emitter along the trunk
        width = min(VGA_TRUNK[1], emitter.right) - VGA_TRUNK_TOP
        lower_name, prefix = ("xqlp", "xtp") if side < 0 else ("xqln", "xtn")
        d.route(cell, f"{ep} emitter to degeneration", ep, "Metal3", emitter.bottom - (y_deg + 1.85), width,
                [(lower_name, "e")])
        for gate, _ in VGA_TRIM:
            branch = {"tx1": "a", "tx2": "b"}.get(gate, gate[1:])
            d.route(cell, f"{ep} degeneration to {gate}", ep, "Metal3", y_deg + 1.85 - trim_plates[gate],
                    VGA_TRUNK[1] - VGA_TRUNK[0], [(f"{prefix}{branch}", "1")])
        d.carries_via(cell, "x" + ep[1], "lower collector", "Metal1", "Metal3", lower["collector_cuts"], current["lower"])
        d.carries_via(cell, "vcf", "follower collector plate", "Metal1", "Metal3", follower["collector_cuts"],
                      current["follower"])

        # Substrate tie between the follower and the lower pair, down to the
        # capacitor's bottom plate
        d.place(cell, d.device("ptap1", w="1u", l="1u"), vga_x(side, x_tie) - 0.5, y_pair - 0.5)
        vga_stack(d, cell, side, "Metal1", "Metal5", x_tie, y_pair)
        vga_box(d, cell, side, "Metal5", x_tie - 0.5, mim_y + mim_l, x_tie + 0.5, y_pair)

        # Follower collector to TopMetal1
        collector = follower["collector"]
        vga_stack(d, cell, side, "Metal3", "TopMetal1", collector.center().x, y_pair + 2.6)

        # Collector of the lower pair up to its bus
        drops[side] = lower["collector"].center().x

    # Base feeds: each runs past the axis on Metal2 and turns back on Metal3
    # to its own follower, so the two are equally long
    x_base = -VGA_FOLLOWER_X
    for name, side, y, jog, turn in (("bp", -1, y_bp, 2.4, 0.8), ("bn", 1, y_bn, 1.0, 2.5)):
        d.path(cell, "Metal2", VGA_FEED, [(-edge + 0.3, y), (turn, y)])
        d.via(cell, "Metal2", "Metal3", turn, y)
        target = vga_x(side, x_base)
        d.path(cell, "Metal3", VGA_FEED, [(turn, y), (turn, y + jog), (target, y + jog)])
        d.box(cell, "Metal1", target - 0.5, y + jog - 0.3, target + 0.5, y_pair - 1.02)
        d.via(cell, "Metal1", "Metal3", target, y + jog)
        d.box(cell, "Metal2", -edge, y - 0.6, -edge + 1.5, y + 0.6)
        vga_fill(d, cell, -1, "Metal2", "Metal3", -edge, y - 0.6, -edge + 1.5, y + 0.6)
        d.box(cell, "Metal3", -edge, y - 0.6, -edge + 1.5, y + 0.6)
        ports[name] = ("Metal3", db.DBox(-edge, y - 0.6, -edge + 1.5, y + 0.6))
        along = (turn + edge) + jog + abs(target - turn)
        # The Metal1 strap up to the base is counted at the feed's width
        strap = y_pair - 1.26 - (y + jog)
        d.route(cell, f"{name} base feed", name, "Metal2", along + strap, VGA_FEED,
                [("xqfp" if side < 0 else "xqfn", "b")])

    # ------------------------------------------------------------------
    # Follower capacitor under the followers
    # ------------------------------------------------------------------
    # It lies over the emitter network rather than the quad, because its
    # bottom plate would load the quad's emitter nodes. The top plate reaches
    # up over the followers to both collectors alike.
    d.place(cell, d.device("cmim", w=f"{mim_w:g}u", l=f"{mim_l:g}u"), -mim_w / 2, mim_y)
    d.box(cell, "TopMetal1", -VGA_FOLLOWER_X - 1.6, mim_y + mim_l - 1.0, VGA_FOLLOWER_X + 1.6, y_pair + 3.5)
    d.route(cell, "follower collector", "vcf", "TopMetal1", y_pair + 2.6 - (mim_y + mim_l), 3.2,
            [("xqfp", "c"), ("xqfn", "c")])
    d.carries(cell, "vcf", "collector tongue", "TopMetal1", 3.2, 2 * current["follower"])
    d.carries_via(cell, "vcf", "follower collector", "Metal3", "Metal5", 4, current["follower"])
    d.carries_via(cell, "vcf", "follower collector, TopVia1", "Metal5", "TopMetal1", 1, current["follower"])

    # ------------------------------------------------------------------
    # Quad emitter buses
    # ------------------------------------------------------------------
    origins, outline = vga_quad_columns(d)
    span = (origins[0] + outline.left - 0.5, origins[-1] + outline.right + 0.5)
    # xp feeds the outer columns and xn the inner ones, so xn runs from the
    # inner columns to the n lower pair only
    y_xn = (y_pair + 4.4, y_pair + 6.6)
    y_xp = (y_xn[1] + 2.0, y_xn[1] + 4.2)
    buses = {"xp": y_xp, "xn": y_xn}
    extents = {"xp": span, "xn": (origins[1] + outline.center().x - 4.1, -VGA_LOWER_X - outline.center().x + 0.2)}
    for net, (y1, y2) in buses.items():
        d.box(cell, "Metal2", extents[net][0], y1, extents[net][1], y2)
        d.carries(cell, net, "emitter bus", "Metal2", y2 - y1, current["lower"])
    for side, net in ((-1, "xp"), (1, "xn")):
        x_drop = drops[side]
        y1, y2 = buses[net]
        vga_box(d, cell, side, "Metal3", x_drop - 2.0, y_pair + 1.7, x_drop + 2.0, y2)
        # On the p side the column-0 drops land on xp beside the riser, so its
        # vias fill the gap between them
        x1, x2 = (x_drop - 0.2, x_drop + 1.1) if side < 0 else (x_drop - 2.0, x_drop + 2.0)
        cuts = vga_fill(d, cell, side, "Metal2", "Metal3", x1, y1, x2, y2)
        d.carries(cell, net, "lower collector", "Metal3", 4.0, current["lower"])
        d.carries_via(cell, net, "lower collector to bus", "Metal2", "Metal3", cuts, current["lower"])
        d.route(cell, f"{net} lower collector", net, "Metal3", y2 - y_pair - 1.7, 4.0,
                [("xqlp" if side < 0 else "xqln", "c")])

    # ------------------------------------------------------------------
    # Sign quad, cross-quad of half devices
    # ------------------------------------------------------------------
    # Row 0 holds q1 q3 q4 q2 and row 1 q2 q4 q3 q1, so each device's two
    # halves sit point-symmetric about the centre of the quad, and each
    # column has one emitter node (xp outside, xn inside).
    y_lines0 = (y_xp[1] + 1.8, y_xp[1] + 2.8)          # sp, sn under row 0
    y_row = [y_lines0[1] + 0.3 + 3.33 + 0.4]
    y_lines1 = (y_row[0] + 6.2, y_row[0] + 7.2)        # sp, sn under row 1
    y_row.append(y_lines1[1] + 0.3 + 3.33 + 0.4)
    y_op = (y_row[1] + 4.4, y_row[1] + 6.6)            # op bus, Metal3
    y_on = (y_op[1] + 2.0, y_op[1] + 4.2)              # on bus, Metal4
    rows = [["q1", "q3", "q4", "q2"], ["q2", "q4", "q3", "q1"]]
    nets = {"q1": ("on", "sp", "xp"), "q2": ("op", "sn", "xp"), "q3": ("on", "sn", "xn"), "q4": ("op", "sp", "xn")}
    half = current["quad"]
    for row, names in enumerate(rows):
        y = y_row[row]
        for column, name in enumerate(names):
            collector_net, base_net, emitter_net = nets[name]
            x0 = origins[column]
            device = vga_npn(d, cell, -1, VGA_QUAD_NX, x0, y)
            centre = device["emitter"].center().x
            emitter, plate = device["emitter"], device["collector"]

            # Base down to its line
            lines = y_lines0 if row == 0 else y_lines1
            y_line = lines[0] if base_net == "sp" else lines[1]
            x_base = device["base"].left + 0.52
            d.box(cell, "Metal1", x_base - 0.5, y_line - 0.3, x_base + 0.5, device["base"].top)
            d.via(cell, "Metal1", "Metal2", round(x_base, 3), y_line)

            # Emitter to its bus on Metal4: row 0 straight down, row 1 down the
            # column's left side past row 0
            cuts = vga_fill(d, cell, -1, "Metal3", "Metal4", emitter.left, emitter.bottom, emitter.right, emitter.top)
            d.carries_via(cell, emitter_net, f"{name} emitter", "Metal2", "Metal3", device["emitter_cuts"], half)
            d.carries_via(cell, emitter_net, f"{name} emitter to drop", "Metal3", "Metal4", cuts, half)
            d.carries_via(cell, collector_net, f"{name} collector", "Metal1", "Metal3", device["collector_cuts"], half)
            y1, y2 = buses[emitter_net]
            if row == 0:
                x1, x2 = centre - 0.7, centre + 0.7
            else:
                x1, x2 = centre - 3.9, centre - 2.5
                d.box(cell, "Metal4", x1, emitter.bottom, centre, emitter.top)
            d.box(cell, "Metal4", x1, y1, x2, emitter.top)
            cuts = vga_fill(d, cell, -1, "Metal2", "Metal4", x1, y1, x2, y2)
            d.carries(cell, emitter_net, f"{name} emitter drop", "Metal4", x2 - x1, half)
            d.carries_via(cell, emitter_net, f"{name} drop to bus", "Metal2", "Metal4", cuts, half)

            # Collector: row 1 straight up to its bus, row 0 up the column's
            # right side past row 1
            if row == 1:
                if collector_net == "op":
                    d.box(cell, "Metal3", plate.left, y + 1.7, plate.right, y_op[1])
                else:
                    vga_fill(d, cell, -1, "Metal3", "Metal4", plate.left, y + 1.7, plate.right, y + 3.5)
                    d.box(cell, "Metal4", plate.left, y + 1.7, plate.right, y + 3.6)
                    d.box(cell, "Metal4", centre - 0.55, y + 1.7, centre + 0.55, y_on[1])
                    d.carries(cell, collector_net, f"{name} collector stub", "Metal4", 1.1, half)
            else:
                x1, x2 = centre + 2.7, centre + 3.8
                d.box(cell, "Metal3", plate.left, y + 1.7, x2, y + 3.6)
                vga_fill(d, cell, -1, "Metal3", "Metal4", x1, y + 1.7, x2, y + 3.6)
                top = y_on[1] if collector_net == "on" else y_op[1]
                d.box(cell, "Metal4", x1, y + 1.7, x2, top)
                if collector_net == "op":
                    vga_fill(d, cell, -1, "Metal3", "Metal4", x1, y_op[0], x2, y_op[1])
            d.carries(cell, collector_net, f"{name} collector", "Metal4", 1.1, half)

    # Sign lines: the two rows' lines joined outside the quad, fed from the
    # outer edge
    x_join = {"sp": span[0] - 1.2, "sn": span[0] - 2.6}
    for name, index in (("sp", 0), ("sn", 1)):
        x = x_join[name]
        for lines in (y_lines0, y_lines1):
            d.path(cell, "Metal2", 0.6, [(x - 0.3, lines[index]), (span[1] - 0.5, lines[index])])
            d.via(cell, "Metal2", "Metal3", x, lines[index], 1, 1)
        d.box(cell, "Metal3", x - 0.3, y_lines0[index] - 0.3, x + 0.3, y_lines1[index] + 0.3)
        y_port = y_lines0[index]
        d.path(cell, "Metal2", 0.6, [(-edge + 0.3, y_port), (x, y_port)])
        ports[name] = ("Metal2", db.DBox(-edge, y_port - 0.3, -edge + 1.5, y_port + 0.3))

    # Substrate ties at the quad's ends, out to the plate straps on Metal5
    for side in (-1, 1):
        x_tie = span[0] - 4.2
        for y in y_row:
            d.place(cell, d.device("ptap1", w="1u", l="1u"), vga_x(side, x_tie) - 0.5, y - 0.5)
            vga_stack(d, cell, side, "Metal1", "Metal5", x_tie, y)
            vga_box(d, cell, side, "Metal5", -VGA_PLATE_STRAP - 0.75, y - 0.5, x_tie + 0.5, y + 0.5)
            vga_stack(d, cell, side, "Metal4", "Metal5", -VGA_PLATE_STRAP, y)

    # ------------------------------------------------------------------
    # Output buses and ports
    # ------------------------------------------------------------------
    # Both output ports leave on the inner side, so the core's two output
    # routes can be made equal. The op bus runs on past the end of the on bus
    # to its riser, so the two never cross.
    # Left of the third column a bus carries one half device at most, so it
    # is drawn half as wide there.
    y_top = y_on[1] + 3.0
    riser = VGA_OUT_RISER / 2
    for name, layer, (y1, y2), x in (("on", "Metal4", y_on, VGA_ON_X), ("op", "Metal3", y_op, VGA_OP_X)):
        split = VGA_BUS_SPLIT[name]
        middle = (y1 + y2) / 2
        d.box(cell, layer, span[0], middle - 0.55, split, middle + 0.55)
        d.box(cell, layer, split, y1, x + riser, y2)
        d.carries(cell, name, "output bus, one half device", layer, 1.1, half)
        d.box(cell, layer, x - riser, y1, x + riser, y_top)
        if layer == "Metal4":
            core_via_fill(d, cell, "Metal3", "Metal4", db.DBox(x - riser, y_top - 2.0, x + riser, y_top))
            d.box(cell, "Metal3", x - riser, y_top - 2.0, x + riser, y_top)
        ports[name] = ("Metal3", db.DBox(x - riser, y_top - 2.0, x + riser, y_top))
        d.via(cell, "Metal2", "Metal3", x, y_top - 1.0)
        texts[name] = (x, y_top - 1.0)
        d.carries(cell, name, "output bus", layer, y2 - y1, current["lower"])
        d.carries(cell, name, "output riser", layer, VGA_OUT_RISER, current["lower"])
        d.route(cell, f"{name} quad collectors", name, layer, (x - span[0]) + (y_top - y1), y2 - y1,
                [(quad, "c") for quad in (("xq1", "xq3") if name == "on" else ("xq2", "xq4"))])

    # vcf: the capacitor's top plate out past the lower pair and up to the
    # top edge on TopMetal1, clear of the quad's emitter nodes
    x = VGA_VCF_X
    d.box(cell, "TopMetal1", x - 1.64, mim_y + mim_l - 4.0, -mim_w / 2 + 1.0, mim_y + mim_l - 0.7)
    d.box(cell, "TopMetal1", x - 1.64, mim_y + mim_l - 4.0, x + 1.64, y_top)
    ports["vcf"] = ("TopMetal1", db.DBox(x - 1.64, y_top - 2.0, x + 1.64, y_top))
    d.via(cell, "Metal2", "TopMetal1", x, y_top - 1.0)
    texts["vcf"] = (x, y_top - 1.0)
    d.carries(cell, "vcf", "vcf riser", "TopMetal1", 3.28, 2 * current["follower"])

    # Bottom plate down to the rail on Metal4, one strap a side
    for side in (-1, 1):
        y_plate = mim_y + mim_l / 2
        vga_box(d, cell, side, "Metal5", -VGA_PLATE_STRAP - 1.5, y_plate - 1.5, -mim_w / 2, y_plate + 1.5)
        vga_stack(d, cell, side, "Metal4", "Metal5", -VGA_PLATE_STRAP, y_plate, 3, 3)
        vga_box(d, cell, side, "Metal4", -VGA_PLATE_STRAP - 1.5, 0, -VGA_PLATE_STRAP + 1.5, y_row[1] + 1.0)
        vga_fill(d, cell, side, "Metal3", "Metal4", -VGA_PLATE_STRAP - 1.5, 0.1, -VGA_PLATE_STRAP + 1.5, 2.9)

    # ------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------
    if labels:
        for name, (layer, box) in ports.items():
            d.label(cell, "Metal2.text", name, *texts.get(name, (box.center().x, box.center().y)))
    return cell, ports


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
CORE_AXIS_GAP = 2.0                  # each cell's inner edge from the axis
CORE_TAIL_GAP = 10.0                 # DAC top to the cells' bottom, holds the tail bars
CORE_MARGIN = 11.0                   # outer column for port stubs and the shared lines
CORE_LINE = 2.4                      # output lines
CORE_LINE_SPACE = 3.0
CORE_CROSSING = 2.2                  # load riser where it crosses the other output line
CORE_LOAD_X = 5.5                    # load centres from the axis
CORE_LOAD = {"w": "8u", "l": "2.8u", "b": 0}
CORE_FOLLOWER_R = {"w": "8u", "l": "2.05u", "b": 0}
CORE_FOLLOWER_R_X = 52.0             # follower resistor centre, Q side, past the output lines
CORE_LOAD_CURRENT = 4.039            # mA, the largest at 105 C, as VGA_CURRENT
CORE_VSS_STRAP = 4.0

# Margin columns, outwards from a cell's outer edge (trim4 and trimb4 join on
# the Q side only, so the I side uses just the vss strap and the lift column)
CORE_VSS_COLUMN = 2.5
CORE_TRIM4_COLUMN = 5.5
CORE_TRIMB4_COLUMN = 7.0
CORE_LIFT_COLUMN = 8.5               # Metal2 to Metal5 for nfol and trimb4

# Edge ports of each cell and the core net on them; None stays inside the margin
CORE_EDGE_NETS = {
    -1: {"bp": "ip", "bn": "in", "sp": "sip", "sn": "sin", "t0": "trim0", "t1": "trim1",
         "t2": "trim2", "t3": "trim3", "t4": "trimb4", "nfol": "nfol", "tx1": None, "tx2": None},
    +1: {"bp": "qp", "bn": "qn", "sp": "sqp", "sn": "sqn", "t0": "trimb0", "t1": "trimb1",
         "t2": "trimb2", "t3": "trimb3", "t4": "trim4", "nfol": None, "tx1": None, "tx2": None},
}


def core_grid(value):
    return round(value, 2)


def core_via_fill(d, cell, bottom, top, box, most=40):
    """The largest via stack inside box, centred on it. Large arrays take a
    wider via space, so each candidate is measured rather than computed."""
    x, y = core_grid(box.center().x), core_grid(box.center().y)
    half_w, half_h = box.width() / 2 - abs(x - box.center().x), box.height() / 2 - abs(y - box.center().y)

    def fits(columns, rows):
        size = d.device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows).dbbox()
        return size.width() / 2 <= half_w + 1e-6 and size.height() / 2 <= half_h + 1e-6

    columns = min(most, max(2, int((2 * half_w + 0.12) // 0.41)))
    rows = min(most, max(2, int((2 * half_h + 0.12) // 0.41)))
    while columns > 2 and not fits(columns, rows):
        columns -= 1
    while rows > 2 and not fits(columns, rows):
        rows -= 1
    d.via(cell, bottom, top, x, y, columns, rows)
    return columns * rows


def core_rect(d, cell, layer, box):
    d.box(cell, layer, box.left, box.bottom, box.right, box.top)


def core_label(d, cell, layer, name, x, y, labels):
    """A core port name over Metal2; a port on a higher metal gets a via
    stack down to Metal2 under the text."""
    if layer != "Metal2":
        d.via(cell, "Metal2", layer, core_grid(x), core_grid(y))
    labels.append((name, core_grid(x), core_grid(y)))


def core_resistor(d, cell, params, x, y):
    """An rppd with its body upright, centred on x, body bottom at y. Each head
    gets a Metal1 pad below or above it, wide enough for a via row outside
    the body. Returns the two pads (lower, upper)."""
    device = d.device("rppd", **params)
    width = float(params["w"].rstrip("u"))
    length = float(params["l"].rstrip("u"))
    d.place(cell, device, x - width / 2, y)
    lower = db.DBox(x - width / 2 + 0.02, y - 0.75, x + width / 2 - 0.02, y - 0.13)
    upper = db.DBox(x - width / 2 + 0.02, y + length + 0.13, x + width / 2 - 0.02, y + length + 0.75)
    core_rect(d, cell, "Metal1", lower)
    core_rect(d, cell, "Metal1", upper)
    return lower, upper


def core_tie(d, cell, x, y):
    """A substrate tie centred at (x, y), lifted to the Metal5 vss bar."""
    d.place(cell, d.device("ptap1", w="2u", l="0.78u"), x - 1.0, y - 0.39)
    d.via(cell, "Metal1", "Metal5", core_grid(x), core_grid(y))


def draw_core(d):
    """The core: returns the top cell with every port labelled."""
    core = d.cell("core")
    dac, dac_ports = draw_dac(d, labels=False)
    vga, vga_ports = draw_vga(d, labels=False)
    labels = []

    # --------------------------------------------------------------------------
    # Placement: DAC on the axis, I cell left, Q cell its mirror image
    # --------------------------------------------------------------------------
    d.place(core, dac, 0.0, 0.0)
    dac_box, vga_box = dac.dbbox(), vga.dbbox()
    shift = db.DVector(core_grid(-CORE_AXIS_GAP - vga_box.right),
                       core_grid(dac_box.top + CORE_TAIL_GAP - vga_box.bottom))
    cells = {-1: db.DTrans(shift), +1: db.DTrans(db.DTrans.M90, db.DVector(-shift.x, shift.y))}
    for trans in cells.values():
        core.insert(db.DCellInstArray(vga.cell_index(), trans))
    ports = {side: {name: (layer, trans * box) for name, (layer, box) in vga_ports.items()}
             for side, trans in cells.items()}

    edge = CORE_AXIS_GAP + vga_box.width()
    half = edge + CORE_MARGIN
    cell_bottom = dac_box.top + CORE_TAIL_GAP
    cell_top = cell_bottom + vga_box.height()

    # --------------------------------------------------------------------------
    # vss: the DAC rail across the core, straps from each cell's rail
    # --------------------------------------------------------------------------
    _, rail = dac_ports["vss"]
    rail = db.DBox(-half, rail.bottom, half, rail.top)
    core_rect(d, core, "Metal3", rail)
    core_label(d, core, "Metal3", "vss", -half + 0.6, rail.center().y, labels)

    for side in (-1, +1):
        _, cell_rail = ports[side]["vss"]
        dac_edge = side * dac_box.right
        outer = side * edge
        inner = cell_rail.right if side < 0 else cell_rail.left
        for centre in ((outer + dac_edge) / 2, (dac_edge + inner) / 2):
            strap = db.DBox(centre - CORE_VSS_STRAP / 2, rail.bottom, centre + CORE_VSS_STRAP / 2, cell_rail.top)
            core_rect(d, core, "Metal4", strap)
            core_via_fill(d, core, "Metal3", "Metal4", strap & cell_rail)
            core_via_fill(d, core, "Metal3", "Metal4", strap & rail)

    # --------------------------------------------------------------------------
    # Tails: Metal3 bars across the gap under each cell, up to the cell's
    # riser on Metal4
    for side, name in ((-1, "tail_i"), (+1, "tail_q")):
        _, dac_tail = dac_ports[name]
        _, cell_tail = ports[side]["tail"]
        bar = db.DBox(min(dac_tail.left, cell_tail.left), dac_tail.top,
                      max(dac_tail.right, cell_tail.right), cell_bottom - 1.0)
        core_rect(d, core, "Metal3", bar)
        core_rect(d, core, "Metal3", db.DBox(dac_tail.left, dac_tail.top - 1.0, dac_tail.right, bar.top))
        riser = db.DBox(cell_tail.left, bar.bottom, cell_tail.right, cell_tail.bottom + 1.0)
        core_rect(d, core, "Metal4", riser)
        cuts = core_via_fill(d, core, "Metal3", "Metal4", riser & bar)
        d.carries(core, name, "tail bar", "Metal3", bar.height(), VGA_CURRENT["tail"])
        d.carries_via(core, name, "tail bar to riser", "Metal3", "Metal4", cuts, VGA_CURRENT["tail"])

    # --------------------------------------------------------------------------
    # DAC lines out to the core edges
    # --------------------------------------------------------------------------
    _, ndac = dac_ports["ndac"]
    core_rect(d, core, "Metal2", db.DBox(-half, ndac.bottom, ndac.right, ndac.top))
    core_label(d, core, "Metal2", "ndac", -half + 0.5, ndac.center().y, labels)
    for side, prefix in ((-1, "steer"), (+1, "steerb")):
        for bit in range(3):
            _, line = dac_ports[f"{prefix}{bit}"]
            line = line + db.DBox(side * half, line.bottom, side * half, line.top)
            core_rect(d, core, "Metal3", line)
            core_label(d, core, "Metal3", f"{prefix}{bit}", side * (half - 0.6), line.center().y, labels)

    # --------------------------------------------------------------------------
    # Cell edge ports: stubs to the core edge, trim and vss joins in the margin
    # --------------------------------------------------------------------------
    def column(side, offset):
        return core_grid(side * (edge + offset))

    def stub(side, name, reach):
        layer, box = ports[side][name]
        box = box + db.DBox(side * reach, box.bottom, side * reach, box.top)
        core_rect(d, core, layer, box)
        return layer, box

    for side, nets in CORE_EDGE_NETS.items():
        for name, net in nets.items():
            if net is not None:
                layer, box = stub(side, name, half)
                core_label(d, core, layer, net, side * (half - 0.6), box.center().y, labels)

    def lift(side, name, offset, top):
        layer, box = ports[side][name]
        if CORE_EDGE_NETS[side][name] is None:
            stub(side, name, edge + offset + 0.35)
        y = core_grid(box.center().y)
        d.via(core, layer, top, column(side, offset), y)
        return y

    for name in ("tx1", "tx2"):
        lift(-1, name, CORE_VSS_COLUMN, "Metal4")

    # trim4 joins the Q cell's t4 and tx1, trimb4 its tx2 and the I cell's t4
    trim4 = [lift(+1, name, CORE_TRIM4_COLUMN, "Metal4") for name in ("t4", "tx1")]
    x = column(+1, CORE_TRIM4_COLUMN)
    d.box(core, "Metal4", x - 0.3, min(trim4), x + 0.3, max(trim4))
    top = lift(+1, "tx2", CORE_TRIMB4_COLUMN, "Metal4")
    start = lift(-1, "t4", CORE_LIFT_COLUMN, "Metal5")
    x = column(+1, CORE_TRIMB4_COLUMN)
    d.via(core, "Metal4", "Metal5", x, start)
    d.box(core, "Metal4", x - 0.3, min(start, top), x + 0.3, max(start, top))
    d.box(core, "Metal5", column(-1, CORE_LIFT_COLUMN), start - 0.5, x, start + 0.5)

    # nfol crosses on Metal5 at the height of its ports
    y = lift(-1, "nfol", CORE_LIFT_COLUMN, "Metal5")
    lift(+1, "nfol", CORE_LIFT_COLUMN, "Metal5")
    d.box(core, "Metal5", column(-1, CORE_LIFT_COLUMN), y - 0.5, column(+1, CORE_LIFT_COLUMN), y + 0.5)

    # --------------------------------------------------------------------------
    # Output lines above the cells, vcf on TopMetal1 along the cells' top
    # --------------------------------------------------------------------------
    # Each output line joins the two cells' ports, inner ports lowest, and is
    # tapped on the axis, so the I and Q routes to a load are equal. The load
    # of the inner ports' line sits further out by the ports' offset, so that
    # outp and outn are equally long too.
    vcf_y = (cell_top - 2.0, cell_top + 1.3)
    level = vcf_y[1]
    lines = {}
    nets = {"op": "outp", "on": "outn"}
    for name in sorted(nets, key=lambda name: abs(ports[-1][name][1].center().x)):
        net = nets[name]
        level += CORE_LINE_SPACE
        _, left = ports[-1][name]
        _, right = ports[+1][name]
        line = db.DBox(left.left, level, right.right, level + CORE_LINE)
        core_rect(d, core, "Metal3", line)
        for box in (left, right):
            core_rect(d, core, "Metal3", db.DBox(box.left, box.bottom, box.right, line.top))
        lines[net] = line
        level = line.top
        d.carries(core, net, "output line", "Metal3", CORE_LINE, CORE_LOAD_CURRENT)
    row = level
    offset = abs(ports[-1]["on"][1].center().x) - abs(ports[-1]["op"][1].center().x)
    load_x = {"outp": -CORE_LOAD_X - max(offset, 0.0), "outn": CORE_LOAD_X + max(-offset, 0.0)}

    # --------------------------------------------------------------------------
    # Loads and the follower resistor
    # --------------------------------------------------------------------------
    load_y = row + 1.5
    bar = db.DBox(-half, row + 12.0, half, row + 16.0)
    vdd = db.DBox(-half, row + 22.0, half, row + 32.0)
    core_rect(d, core, "Metal3", vdd)
    out_top = vdd.top + 1.0
    for net, side in (("outp", -1), ("outn", +1)):
        centre = load_x[net]
        lower, upper = core_resistor(d, core, CORE_LOAD, centre, load_y)
        core_via_fill(d, core, "Metal1", "Metal4", lower)
        line = lines[net]
        tap = db.DBox(-0.8, line.bottom, 0.8, line.top)
        core_via_fill(d, core, "Metal3", "Metal4", tap)
        jog = db.DBox(min(0.0, centre - 2.0), line.bottom, max(0.0, centre + 2.0), line.top)
        core_rect(d, core, "Metal4", jog + tap)
        # The lower line's riser crosses the upper line, narrow to cut the
        # coupling between the outputs
        riser = CORE_CROSSING if line.bottom == min(other.bottom for other in lines.values()) else 4.0
        core_rect(d, core, "Metal4", db.DBox(centre - riser / 2, line.bottom, centre + riser / 2, lower.top))
        core_rect(d, core, "Metal4", db.DBox(centre - 1.0, lower.top, centre + 1.0, out_top + 0.3))
        core_label(d, core, "Metal4", net, centre, out_top, labels)
        d.carries(core, net, "load riser", "Metal4", riser, CORE_LOAD_CURRENT)
        _, port = ports[-1]["op" if net == "outp" else "on"]
        length = abs(port.center().x) + abs(centre) + (load_y - cell_top)
        d.route(core, f"{net} cell port to load", net, "Metal3", length, CORE_LINE, [("xrlp" if net == "outp" else "xrln", "2")])

        supply = db.DBox(centre - 4.0, upper.bottom, centre + 4.0, upper.top)
        core_via_fill(d, core, "Metal1", "Metal3", supply)
        core_rect(d, core, "Metal3", db.DBox(supply.left, supply.bottom, supply.right, vdd.bottom))
    core_label(d, core, "Metal3", "vdd", 0.0, vdd.center().y, labels)

    # vcf: one TopMetal1 line joins the cells' ports, fed from vdd through
    # the follower resistor beyond the output lines' end
    line = db.DBox(ports[-1]["vcf"][1].left, vcf_y[0], ports[+1]["vcf"][1].right, vcf_y[1])
    core_rect(d, core, "TopMetal1", line)
    d.carries(core, "vcf", "vcf line", "TopMetal1", vcf_y[1] - vcf_y[0], 4 * VGA_CURRENT["follower"])
    lower, upper = core_resistor(d, core, CORE_FOLLOWER_R, CORE_FOLLOWER_R_X, load_y)
    cuts = core_via_fill(d, core, "Metal1", "Metal3", lower)
    feed = db.DBox(lower.left, vcf_y[0], lower.right, lower.top)
    core_rect(d, core, "Metal3", feed)
    # The kit's stack holds one TopVia1 whatever its size, so four stacks
    # share the follower current
    for offset in (-1.95, -0.65, 0.65, 1.95):
        d.via(core, "Metal3", "TopMetal1", core_grid(CORE_FOLLOWER_R_X + offset), core_grid(sum(vcf_y) / 2))
    core_via_fill(d, core, "Metal1", "Metal3", upper)
    core_rect(d, core, "Metal3", db.DBox(upper.left, upper.bottom, upper.right, vdd.bottom))
    d.carries(core, "vcf", "follower resistor feed", "Metal3", feed.width(), 4 * VGA_CURRENT["follower"])
    d.carries_via(core, "vcf", "follower resistor head", "Metal1", "Metal3", cuts, 4 * VGA_CURRENT["follower"])
    d.carries_via(core, "vcf", "feed to line", "Metal3", "Metal5", 16, 4 * VGA_CURRENT["follower"])
    d.carries_via(core, "vcf", "feed to line, TopVia1", "Metal5", "TopMetal1", 4, 4 * VGA_CURRENT["follower"])

    # --------------------------------------------------------------------------
    # vss bar on Metal5 for the ties beside the loads and the resistor
    # --------------------------------------------------------------------------
    core_rect(d, core, "Metal5", bar)
    for side in (-1, +1):
        x = column(side, CORE_VSS_COLUMN)
        strap = db.DBox(x - 1.5, rail.bottom, x + 1.5, bar.top)
        core_rect(d, core, "Metal4", strap)
        core_via_fill(d, core, "Metal3", "Metal4", strap & rail)
        core_via_fill(d, core, "Metal4", "Metal5", strap & bar)
    for x in (-24.0, 16.0, -40.0, CORE_FOLLOWER_R_X + 7.0):
        core_tie(d, core, x, bar.center().y)

    for name, x, y in labels:
        d.label(core, "Metal2.text", name, x, y)
    return core


BLOCKS = {"dac": draw_dac, "gilbert_vga": draw_vga}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", help="the GDS file to write")
    parser.add_argument("--cell", default="core", choices=["core", *BLOCKS],
                        help="draw one block alone, its ports labelled in its own top cell")
    args = parser.parse_args()
    d = Drawer()
    if args.cell == "core":
        cell = draw_core(d)
    else:
        cell, _ = BLOCKS[args.cell](d, labels=True)
    d.write(cell, args.gds)
    box = cell.dbbox()
    print(f"core.py: wrote {args.gds}, cell {cell.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
