# ==============================================================================
# test_layout_core.py   the drawn core's currents, routes and bus flow
# ==============================================================================
import importlib.util
import json
import math
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tables", ROOT / "layout/tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


@pytest.fixture(scope="module")
def drawing():
    return tables.draw()


@pytest.fixture(scope="module")
def core():
    tables.draw()
    return sys.modules["core"]


# ------------------------------------------------------------------------------
# Bus flow of the DAC
# ------------------------------------------------------------------------------
def test_peak_flow_of_a_bus_fed_at_both_ends(core):
    # 1 mA in at x = 0 and 3 mA at x = 10, all 4 mA out at x = 4
    assert core.dac_peak_flow([(0, 1.0), (10, 3.0)], [(4, 4.0)]) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_flow_in_either_order(core, order):
    sources = [(0, 0.5), (2, 2.5)][::order]
    assert core.dac_peak_flow(sources, [(1, 3.0)]) == pytest.approx(2.5)


# ------------------------------------------------------------------------------
# The drawing's own records
# ------------------------------------------------------------------------------
def test_every_wire_and_via_inside_the_kit_density(drawing):
    routes, currents = drawing
    figures = tables.kit_figures(tables.LEF.read_text())
    rows = tables.density_rows(currents, figures)
    assert len(rows) > 100
    assert tables.over_limit(rows) == []


def lengths(routes, names):
    return [sum(route["length"] for route in routes if route["name"].startswith(name)) for name in names]


def test_base_feeds_are_equally_long(drawing):
    routes, _ = drawing
    bp, bn = lengths(routes, ("bp base", "bn base"))
    assert bp > 40
    assert bp == pytest.approx(bn, abs=0.01)


def test_output_routes_are_equally_long(drawing):
    routes, _ = drawing
    outp, outn = lengths(routes, ("outp cell port", "outn cell port"))
    assert outp == pytest.approx(outn, abs=0.01)


def test_largest_branch_nearest_the_emitter(drawing):
    routes, _ = drawing
    order = [route["length"] for route in routes if route["name"].startswith("ep degeneration to ")]
    names = [route["name"].split()[-1] for route in routes if route["name"].startswith("ep degeneration to ")]
    assert names[:2] == ["t4", "t3"]
    assert order == sorted(order)


def test_cell_below_the_base_feeds_is_its_own_mirror_image(core):
    # The switches' strips alternate between the combs, and the lines run
    # out to their ports on the p side only, so both are left out.
    drawer = core.Drawer()
    cell, ports = core.draw_vga(drawer, labels=False)
    _, feed = ports["bn"]
    edge = core.um(core.VGA_EDGE - 1.8)
    window = core.db.Region()
    for x1, x2 in ((-edge, -core.um(4.79)), (core.um(4.79), edge)):
        window.insert(core.db.Box(x1, 0, x2, core.um(feed.bottom)))
    layers = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
    for layer in layers:
        shapes = drawer.shapes(cell, layer) & window
        assert (shapes ^ shapes.transformed(core.db.Trans(core.db.Trans.M90))).is_empty(), layer


def test_a_stack_to_topmetal1_records_its_topvia1_apart(core):
    drawer = core.Drawer()
    cell = drawer.cell("probe")
    with pytest.raises(ValueError):
        drawer.carries_via(cell, "vcf", "feed", "Metal3", "TopMetal1", 4, 1.0)
    drawer.carries_via(cell, "vcf", "feed", "Metal3", "Metal5", 4, 1.0)
    drawer.carries_via(cell, "vcf", "feed, TopVia1", "Metal5", "TopMetal1", 1, 1.0)
    assert [record["layer"] for record in drawer.currents] == ["Metal3-Metal5", "Metal5-TopMetal1"]


# ------------------------------------------------------------------------------
# Latch-up rule LU.b, part by part
# ------------------------------------------------------------------------------
# The kit's DRC deck flags an N+ Activ shape only when no part of it comes
# within the rule's reach of a tie, so a 30 um device tied at one end passes
# there. This check asks it of every part of the shape, as the rule reads.
RULES = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
         / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


def latchup_reach():
    """The rule's distance in um, from the kit's rule values."""
    return float(json.loads(RULES.read_text())["drc_rules"]["LU_b"])


def parts_out_of_reach(core, layout, cell, reach):
    """Merged parts of N+ Activ in the p-well that lie further than reach
    from every p+ substrate tie, grown in 0.5 um octagon steps as the kit's
    deck grows them."""
    def region(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return core.db.Region() if index is None else core.db.Region(cell.begin_shapes_rec(index))

    activ, psd = region(1), region(14)
    pwell = core.db.Region(cell.bbox()) - region(31) - region(46, 21)
    n_activ = (activ - psd - region(7, 21)) & pwell
    grown = (activ & psd) & pwell
    for _ in range(int(math.ceil(reach / 0.5))):
        grown = grown.sized(core.um(0.5), 2)
    return (n_activ - grown).merged()


def test_a_long_device_tied_at_one_end_is_caught(core):
    drawer = core.Drawer()
    cell = drawer.cell("probe")
    drawer.box(cell, "Activ", 0, 0, 1.7, 30)
    drawer.box(cell, "Activ", 0, -1.5, 1.7, -0.7)
    drawer.box(cell, "pSD", -0.03, -1.53, 1.73, -0.67)
    far = parts_out_of_reach(core, drawer.layout, cell, latchup_reach())
    assert far.count() == 1
    assert far.bbox().bottom >= core.um(19.3)
    drawer.box(cell, "Activ", 0, 30.7, 1.7, 31.5)
    drawer.box(cell, "pSD", -0.03, 30.67, 1.73, 31.53)
    assert parts_out_of_reach(core, drawer.layout, cell, latchup_reach()).is_empty()


@pytest.mark.parametrize("block", ["dac", "gilbert_vga", "core"])
def test_every_part_of_n_activ_within_latchup_reach_of_a_tie(core, block):
    drawer = core.Drawer()
    cell = core.draw_core(drawer) if block == "core" else core.BLOCKS[block](drawer, labels=False)[0]
    far = parts_out_of_reach(core, drawer.layout, cell, latchup_reach())
    places = [f"({box.left * 0.001:.2f}, {box.bottom * 0.001:.2f})" for box in (part.bbox() for part in far.each())]
    assert places == []
