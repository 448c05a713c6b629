# ==============================================================================
# plot.py   PNG of a drawn cell for the datasheet
# ==============================================================================
"""Renders a GDS file with the kit's layer colours, all levels shown:

    python3 layout/plot.py build/layout/core.gds doc/plots/core_layout.png
"""

import argparse
import os
import pathlib

import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Implants, marker and text layers hide the devices at this scale
HIDDEN = {(14, 0), (7, 0), (44, 0), (111, 0), (28, 0), (51, 0), (52, 0), (40, 0), (26, 0), (63, 0), (128, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
            layer.visible = False
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width()) if box.width() else args.width
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.width, height)
    print(f"plot.py: wrote {args.png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
