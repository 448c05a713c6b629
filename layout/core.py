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
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25),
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
def draw_dac(d, labels):
    """The DAC block; returns (cell, ports), ports mapping each port of the dac
    subcircuit to (metal layer, db.DBox) in the cell's own um."""
    raise NotImplementedError("dac")


# ------------------------------------------------------------------------------
# Gilbert-cell VGA
# ------------------------------------------------------------------------------
def draw_vga(d, labels):
    """One VGA (the I cell; the Q cell is its mirror image); returns
    (cell, ports) as draw_dac does."""
    raise NotImplementedError("gilbert_vga")


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def draw_core(d):
    raise NotImplementedError("core")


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
