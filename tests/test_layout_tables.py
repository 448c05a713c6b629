# ==============================================================================
# test_layout_tables.py   route and current-density tables of the drawing
# ==============================================================================
import csv
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tables", ROOT / "layout/tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def kit_lef():
    return tables.LEF.read_text()


def figures():
    return tables.kit_figures(kit_lef())


def route(name="bp", layer="Metal3", length=10.0, width=1.0, pins=(("xqfp", "b"),)):
    return {"cell": "gilbert_vga", "name": name, "net": "bp", "layer": layer, "length": length,
            "width": width, "pins": pins}


def wire(what, width, current, net="xq_e", layer="Metal1"):
    return {"cell": "gilbert_vga", "net": net, "what": what, "layer": layer, "width": width, "current": current}


def stack(what, layer, cuts, current, net="xq_e"):
    return {"cell": "gilbert_vga", "net": net, "what": what, "layer": layer, "cuts": cuts, "current": current}


# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
def test_kit_figures_of_the_lef():
    found = figures()
    assert found["Metal1"] == {"rpersq": 0.135, "thickness": 0.40, "current": 1.0}
    assert found["Metal3"] == {"rpersq": 0.103, "thickness": 0.45, "current": 2.0}
    assert found["TopMetal2"] == {"rpersq": 0.0145, "thickness": 3.0, "current": 16.0}
    assert found["Via1"]["current"] == 0.4
    assert found["TopVia1"]["current"] == 1.4
    assert found["Cont"]["current"] == 0.3


def without_layer(text, name):
    return re.sub(rf"(?ms)^LAYER {name}\n.*?^END {name}\n", "", text)


@pytest.mark.parametrize("name", ["Metal3", "Via2", "TopMetal2", "Cont"])
def test_a_layer_missing_from_the_lef_fails(name):
    text = without_layer(kit_lef(), name)
    assert f"LAYER {name}\n" not in text
    with pytest.raises(tables.TablesError, match=name):
        tables.kit_figures(text)


def test_a_record_on_a_layer_the_lef_lacks_fails():
    with pytest.raises(tables.TablesError, match="Metal9"):
        tables.route_rows([route(layer="Metal9")], figures())
    with pytest.raises(tables.TablesError, match="GatPoly"):
        tables.density_rows([wire("gate line", 0.5, 0.01, layer="GatPoly")], figures())
    with pytest.raises(tables.TablesError, match="Metal9"):
        tables.density_rows([stack("lift", "Metal1-Metal9", 4, 0.1)], figures())


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.index("END Metal3")],
    lambda text: text.replace("RESISTANCE RPERSQ 0.103 ;", "RESISTANCE RPERSQ 0.1O3 ;", 1),
    lambda text: text.replace("RESISTANCE RPERSQ 0.103 ;", "RESISTANCE RPERSQ ;", 1),
    lambda text: text.replace("DCCURRENTDENSITY AVERAGE 0.4 ;", "DCCURRENTDENSITY AVERAGE 0.4 0.3 ;", 1),
    lambda text: text.replace("THICKNESS 0.40 ;", "THICKNESS 0.40 ;\n  THICKNESS 0.45 ;", 1),
    lambda text: text.replace("END Metal2\n", "", 1),
    lambda text: text.replace("THICKNESS 2.0 ;", "THICKNESS -2.0 ;", 1),
], ids=["cut short", "letter in a figure", "no figure", "two figures", "twice", "no END", "negative"])
def test_a_garbled_lef_fails(garble):
    with pytest.raises(tables.TablesError):
        tables.kit_figures(garble(kit_lef()))


# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------
def test_resistance_of_a_metal3_route():
    (row,) = tables.route_rows([route(length=10.0, width=1.0)], figures())
    assert row["squares"] == pytest.approx(10.0)
    assert row["resistance"] == pytest.approx(1.03, rel=1e-9)


def test_inductance_of_a_bar():
    # 100 um of 2 um Metal3 (0.45 um thick): l = 0.1 mm, w + t = 0.00245 mm.
    # ln(0.2 / 0.00245) = ln(81.633) = 4.40223, 0.2235 x 0.00245 / 0.1 = 0.00548,
    # L = 0.2 x 0.1 x (4.40223 + 0.5 + 0.00548) nH = 0.098154 nH = 98.15 pH.
    assert tables.bar_inductance(100.0, 2.0, 0.45) == pytest.approx(98.154, abs=0.01)
    (row,) = tables.route_rows([route(length=100.0, width=2.0)], figures())
    assert row["inductance"] == pytest.approx(98.154, abs=0.01)
    # 1 mm of 10 um TopMetal2 (3 um thick): ln(2 / 0.013) = 5.03595, so
    # L = 0.2 x (5.03595 + 0.5 + 0.00291) nH = 1.1078 nH.
    assert tables.bar_inductance(1000.0, 10.0, 3.0) == pytest.approx(1107.77, abs=0.05)


@pytest.mark.parametrize("record", [route(width=0.0), route(length=-1.0), route(pins=("xqfp", "b")),
                                    {key: value for key, value in route().items() if key != "width"}])
def test_a_malformed_route_fails(record):
    with pytest.raises(tables.TablesError):
        tables.route_rows([record], figures())


def test_two_routes_of_one_name_fail():
    with pytest.raises(tables.TablesError, match="bp"):
        tables.route_rows([route(), route(length=20.0)], figures())


# ------------------------------------------------------------------------------
# Current densities
# ------------------------------------------------------------------------------
def test_densities_of_a_wire_and_of_stacks():
    rows = tables.density_rows([wire("strip", 0.16, 0.12), stack("drain", "Metal1-Metal3", 4, 1.2),
                                stack("gate", "GatPoly-Metal2", 2, 0.3), stack("lift", "Metal4-TopMetal1", 2, 0.6)],
                               figures())
    strip, drain, gate, lift = rows
    assert (strip["density"], strip["limit"], strip["ratio"]) == pytest.approx((0.75, 1.0, 0.75))
    assert tables.stack_cuts("Metal1-Metal3") == ("Via1", "Via2")
    assert (drain["density"], drain["limit"], drain["ratio"]) == pytest.approx((0.3, 0.4, 0.75))
    assert tables.stack_cuts("GatPoly-Metal2") == ("Cont", "Via1")
    assert (gate["limiting"], gate["ratio"]) == ("Cont", pytest.approx(0.5))
    assert (lift["limiting"], lift["ratio"]) == ("Via4", pytest.approx(0.75))


def test_a_stack_that_does_not_rise_fails():
    with pytest.raises(tables.TablesError):
        tables.density_rows([stack("lift", "Metal3-Metal1", 4, 0.1)], figures())


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_record_of_a_net_in_either_order(order):
    records = [wire("narrow strip", 0.16, 0.12), stack("emitter vias", "Metal1-Metal2", 2, 0.72),
               wire("wide strip", 2.0, 0.5), wire("other net", 0.5, 0.1, net="xq_c")][::order]
    worst = {row["net"]: row for row in tables.worst_of_nets(tables.density_rows(records, figures()))}
    assert worst["xq_e"]["what"] == "emitter vias"
    assert worst["xq_e"]["ratio"] == pytest.approx(0.9)
    assert worst["xq_c"]["ratio"] == pytest.approx(0.2)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_a_record_over_the_limit_is_reported_and_fails(tmp_path):
    records = [wire("wide strip", 2.0, 0.5), wire("switch strip", 0.16, 0.25, net="xdac_si2")]
    failures = tables.run([route()], records, kit_lef(), tmp_path / "t.rst", tmp_path / "r.csv", "commit 0000000")
    assert len(failures) == 1
    assert "xdac_si2" in failures[0] and "switch strip" in failures[0]
    assert "1.56 times" in failures[0]
    text = (tmp_path / "t.rst").read_text()
    assert "* gilbert_vga xdac_si2, switch strip on Metal1, ratio 1.56" in text


def test_the_files_of_a_good_drawing(tmp_path):
    routes = [route(), route("bn", length=14.0, width=2.0, pins=(("xqfn", "b"), ("xqfn2", "b")))]
    failures = tables.run(routes, [wire("wide strip", 2.0, 0.5)], kit_lef(), tmp_path / "t.rst",
                          tmp_path / "r.csv", "commit 0000000")
    assert failures == []
    text = (tmp_path / "t.rst").read_text()
    assert text.startswith(".. ===")
    assert "generated by layout/tables.py from the drawing, not edited" in text.splitlines()[1]
    assert "commit 0000000" in text
    assert re.search(r"gilbert_vga +bn +bp +Metal3 +14\.00 +2\.00 +7\.00 +0\.721 ", text)
    assert re.search(r"gilbert_vga +xq_e +wide strip +Metal1 +2\.00 um +0\.500 +0\.250 +1\.00 +mA/um +0\.25", text)
    with (tmp_path / "r.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert list(rows[0]) == list(tables.CSV_COLUMNS)
    assert rows[1]["pins"] == "xqfn.b xqfn2.b"
    assert float(rows[0]["r_ohm"]) == pytest.approx(1.03)


def test_a_drawing_without_records_fails(tmp_path):
    failures = tables.run([], [], kit_lef(), tmp_path / "t.rst", tmp_path / "r.csv", "commit 0000000")
    assert len(failures) == 2
    assert "records no signal route" in (tmp_path / "t.rst").read_text()


# ------------------------------------------------------------------------------
# The drawing itself (needs klayout)
# ------------------------------------------------------------------------------
def test_the_records_of_the_drawing_are_readable():
    routes, currents = tables.draw()
    found = figures()
    tables.route_rows(routes, found)
    tables.density_rows(currents, found)
