# ==============================================================================
# test_routes.py   route resistance and inductance laid into an extraction
# ==============================================================================
import pathlib

import pytest

from pewter_steer import routes

CASES = pathlib.Path(__file__).parent / "cases"


def schematic():
    return routes.read_schematic((CASES / "routes_schematic.spice").read_text())


def extraction(text=None):
    return routes.read_extraction(text if text is not None else (CASES / "routes_extracted.spice").read_text())


def table(text=None):
    return routes.read_routes(text if text is not None else (CASES / "routes_good.csv").read_text())


def routed(rows=None, extracted=None):
    return routes.add_routes(rows if rows is not None else table(), schematic(), extraction(extracted))


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "XRLC"}


def one_row(row):
    return table("cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins\n" + row + "\n")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_terminals_move_behind_their_route():
    text, count, moved = routed()
    found = elements(text)
    assert (count, moved) == (8, 11)
    assert found["X0"][:3] == ["route_load", "outp", "vss"]
    assert found["X2"][:3] == ["tail_a", "xa_route_emitter", "vss"]
    assert found["X3"][:3] == ["xa_route_emitter", "xa_tp", "vss"]
    assert found["X6"][:3] == ["net_n1_2_3", "xb_route_emitter", "vss"]
    assert found["Xa_xqp"][:4] == ["outp", "xa_fp", "xa_ep", "vss"]
    assert found["X4"][:4] == ["vss", "in", "xa_tp", "vss"]


def test_resistance_then_inductance_from_the_net():
    found = elements(routed()[0])
    assert found["Rroute_xa_emitter"] == ["xa_ep", "xa_route_emitter_rl", "0.88"]
    assert found["Lroute_xa_emitter"] == ["xa_route_emitter_rl", "xa_route_emitter", "30.5p"]
    assert found["Rroute_load"] == ["vdd", "route_load_rl", "2.2"]
    assert found["Lroute_load"] == ["route_load_rl", "route_load", "45p"]
    assert found["Lroute_xb_quad"] == ["xb_route_quad_rl", "xb_route_quad", "18p"]


def test_halves_on_one_route_share_their_node():
    found = elements(routed()[0])
    assert found["Xa_xq1a"][:4] == found["Xa_xq1b"][:4] == ["outp", "in", "xa_route_quad", "vss"]
    assert found["Xb_xq1a"][:4] == found["Xb_xq1b"][:4] == ["outp", "ip", "xb_route_quad", "vss"]


def test_a_block_route_starts_where_the_core_route_ends():
    found = elements(routed()[0])
    assert found["Rroute_supply_b"] == ["vdd", "route_supply_b_rl", "8.8"]
    assert found["Rroute_xb_collector"] == ["route_supply_b", "xb_route_collector_rl", "2.64"]
    assert found["Rroute_xa_collector"] == ["vdd", "xa_route_collector_rl", "2.64"]
    assert found["Xb_xqf"][:4] == ["xb_route_collector", "in", "xb_fp", "vss"]


def test_capacitors_and_ports_stay():
    text = routed()[0]
    for line in ("Cw0 xa_ep vss 2.5e-15", "Cw1 ip in 1.1e-15", "Cw2 xb_fp vdd 0.8e-15",
                 ".subckt core vdd vss ip in outp tail_a tail_b"):
        assert line in text.splitlines()
    assert text.splitlines()[0].endswith("routes added by pewter_steer.routes")


# ------------------------------------------------------------------------------
# Pins that match nothing
# ------------------------------------------------------------------------------
def test_a_pin_of_no_instance_fails():
    with pytest.raises(routes.RouteError, match="no instance"):
        routed(one_row("pair,base,bp,Metal2,30,0.6,50,4.4,35,xqz.b"))


def test_a_pin_missing_from_the_extraction_fails():
    text = (CASES / "routes_extracted.spice").read_text().replace("Xa_xqf vdd ip xa_fp vss npn13g2 nx=1\n", "")
    with pytest.raises(routes.RouteError, match="no single device"):
        routed(one_row("pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf.b"), text)


def test_a_pin_on_a_device_of_another_model_fails():
    text = (CASES / "routes_extracted.spice").read_text().replace(
        "Xa_xqf vdd ip xa_fp vss npn13g2 nx=1", "Xa_xqf vdd ip xa_fp vss sg13_lv_nmos w=1u l=0.13u ng=1")
    with pytest.raises(routes.RouteError, match="sg13_lv_nmos"):
        routed(one_row("pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf.b"), text)


def test_a_pin_off_the_route_net_fails():
    with pytest.raises(routes.RouteError, match="not on"):
        routed(one_row("pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf.c"))


def test_an_unknown_terminal_fails():
    with pytest.raises(routes.RouteError, match="terminals c b e s"):
        routed(one_row("pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf.g"))


def test_a_terminal_on_two_routes_of_one_block_fails():
    rows = table("cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins\n"
                 "pair,one,ep,Metal3,40,4,10,0.88,30,xre.1\n"
                 "pair,two,ep,Metal3,40,4,10,0.88,30,xre.1 xrt.1\n")
    with pytest.raises(routes.RouteError, match="another pair route"):
        routed(rows)


def test_a_net_the_block_lacks_fails():
    with pytest.raises(routes.RouteError, match="no net"):
        routed(one_row("pair,base,bq,Metal2,30,0.6,50,4.4,35,xqf.b"))


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("row", [
    "pair,base,bp,Metal2,30,0.6,50,4.4q,35,xqf.b",
    "pair,base,bp,Metal2,30,0.6,50,4.4,35",
    "pair,base,bp,Metal2,30,0.6,50,0,35,xqf.b",
    "pair,base,bp,Metal2,30,0.6,50,-4.4,35,xqf.b",
    "pair,base,bp,Metal2,30,0.6,50,4.4,nan,xqf.b",
    "pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf",
    "pair,base,bp,Metal2,30,0.6,50,4.4,35,",
    "pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf.b xqf.b",
    "pair,ba-se,bp,Metal2,30,0.6,50,4.4,35,xqf.b",
])
def test_a_garbled_row_fails(row):
    with pytest.raises(routes.RouteError):
        one_row(row)


def test_a_table_without_its_header_or_rows_fails():
    with pytest.raises(routes.RouteError):
        table("cell,name,net,layer,length_um,width_um,r_ohm,l_ph,pins\npair,base,bp,Metal2,30,0.6,4.4,35,xqf.b\n")
    with pytest.raises(routes.RouteError):
        table("cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins\n")
    with pytest.raises(routes.RouteError):
        table("")


def test_two_routes_of_one_name_fail():
    with pytest.raises(routes.RouteError, match="two routes"):
        table("cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins\n"
              "pair,base,bp,Metal2,30,0.6,50,4.4,35,xqf.b\n"
              "pair,base,bn,Metal2,30,0.6,50,4.4,35,xsw.g\n")


def test_an_extraction_without_the_core_fails():
    with pytest.raises(routes.RouteError):
        extraction("* nothing\n.subckt other a b\n.ends other\n")


# ------------------------------------------------------------------------------
# Benches and the side-by-side table
# ------------------------------------------------------------------------------
def test_the_core_is_replaced_in_the_cells_netlist():
    cells = "* cells\n.subckt core a b\nR1 a b 1\n.ends core\n.subckt qaf x y\nR2 x y 2\n.ends qaf\n"
    swapped = routes.with_core(cells, "* routed\n.subckt core a b\nR1 a m 1\nL1 m b 1p\n.ends core\n")
    assert swapped == "* cells\n.subckt core a b\nR1 a m 1\nL1 m b 1p\n.ends core\n.subckt qaf x y\nR2 x y 2\n.ends qaf\n"
    with pytest.raises(routes.RouteError, match="ports"):
        routes.with_core(cells, ".subckt core b a\n.ends core\n")
    with pytest.raises(routes.RouteError):
        routes.with_core(cells, ".subckt qaf x y\n.ends qaf\n")


def states_table(offset):
    rows = ["code  phase_deg  error_deg  gain_db"]
    rows += [f"{state:04b}  {state * 22.5 + offset * (state % 3):9.2f}  {offset:9.2f}  {-1.0:7.2f}" for state in range(16)]
    return "\n".join(rows) + "\n"


def test_states_tables_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "states_table.txt"
    path.write_text(states_table(0.5))
    found = routes.read_table(path)
    assert found[5] == (5 * 22.5 + 0.5 * 2, 0.5, -1.0)
    path.write_text(states_table(0.5).replace("0101", "01x1"))
    with pytest.raises(routes.RouteError):
        routes.read_table(path)
    path.write_text("\n".join(states_table(0.5).splitlines()[:-1]) + "\n")
    with pytest.raises(routes.RouteError, match="16 states"):
        routes.read_table(path)
    with pytest.raises(routes.RouteError):
        routes.read_table(tmp_path / "absent.txt")


def test_side_by_side_takes_routed_less_extracted(tmp_path):
    (tmp_path / "states_table.txt").write_text(states_table(0.0))
    before = {"table": routes.read_table(tmp_path / "states_table.txt"), "mu_min": 1.25, "mu_min_ghz": 300.0,
              "mu_min_state": 4, "rms_phase_error_deg": 2.0}
    (tmp_path / "states_table.txt").write_text(states_table(1.5))
    after = {"table": routes.read_table(tmp_path / "states_table.txt"), "mu_min": 1.05, "mu_min_ghz": 420.0,
             "mu_min_state": 7, "rms_phase_error_deg": 2.75}
    rows = routes.side_by_side(before, after).splitlines()
    assert rows[1].split()[-3:] == ["1.2500", "1.0500", "-0.2000"]
    assert rows[4].split()[-3:] == ["2.000", "2.750", "0.750"]
    assert rows[7 + 2].split() == ["0010", "45.00", "48.00", "3.00"]
    assert rows[7 + 3].split() == ["0011", "67.50", "67.50", "0.00"]


def test_a_run_without_its_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text("mu_min = 1.02\n")
    with pytest.raises(routes.RouteError, match="mu_min_ghz"):
        routes.read_figures(tmp_path / "command.log", ["mu_min", "mu_min_ghz"])


def test_a_name_with_spaces_names_its_elements_with_underscores():
    rows = table("cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins\n"
                 "pair,bp base feed,bp,Metal2,30,0.6,50,5.2,35,xqf.b\n")
    assert rows[0].name == "bp_base_feed"


@pytest.mark.parametrize("name", ["bp  base", "bp/base", "bp.base"])
def test_a_garbled_name_fails(name):
    with pytest.raises(routes.RouteError):
        table("cell,name,net,layer,length_um,width_um,squares,r_ohm,l_ph,pins\n"
              f"pair,{name},bp,Metal2,30,0.6,50,5.2,35,xqf.b\n")
