# ==============================================================================
# test_device_voltages.py   MOS and rppd terminal-pair voltages
# ==============================================================================
import pathlib

import numpy as np
import pytest

from pewter_steer import measure, netlist, power, simulate

CASES = pathlib.Path(__file__).parent / "cases"
TOP = "xdut a b vdd top"


def mosfets():
    return netlist.mosfets((CASES / "netlist_mos_levels.spice").read_text(), TOP)


# ------------------------------------------------------------------------------
# Pair voltages and the worst device
# ------------------------------------------------------------------------------
def test_pair_voltages_known_answer():
    terminals = {"drain": [[1.0, 2.0]], "gate": [[1.5, 1.5]], "source": [[0.5, 0.2]], "bulk": [[0.0, 0.0]]}
    found = measure.pair_voltages(terminals, measure.MOS_PAIRS)
    assert found["gate-source"][0] == pytest.approx(1.3)
    assert found["gate-drain"][0] == pytest.approx(0.5)
    assert found["drain-source"][0] == pytest.approx(1.8)
    assert found["gate-bulk"][0] == pytest.approx(1.5)


def test_pair_voltages_take_the_magnitude():
    terminals = {"drain": [[0.0]], "gate": [[0.0]], "source": [[2.0]], "bulk": [[2.0]]}
    assert measure.pair_voltages(terminals, measure.MOS_PAIRS)["gate-source"][0] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second, device", [(1.2, 1.6, 1), (1.6, 1.2, 0)])
def test_worst_stress_in_both_orders(first, second, device):
    voltages = {"gate-source": np.array([first, second]), "gate-bulk": np.array([0.1, 0.1])}
    ratio, index, pair = measure.worst_stress(voltages, [1.65, 1.65])
    assert (index, pair) == (device, "gate-source")
    assert ratio == pytest.approx(1.6 / 1.65)


@pytest.mark.parametrize("first, second, pair", [(1.0, 2.0, "gate-bulk"), (2.0, 1.0, "gate-source")])
def test_worst_stress_picks_the_pair_in_both_orders(first, second, pair):
    voltages = {"gate-source": np.array([first]), "gate-bulk": np.array([second])}
    assert measure.worst_stress(voltages, [3.3])[2] == pair


def test_worst_stress_weighs_by_rating():
    voltages = {"gate-source": np.array([1.5, 2.5])}
    ratio, index, _ = measure.worst_stress(voltages, [1.65, 3.3])
    assert index == 0 and ratio == pytest.approx(1.5 / 1.65)


def test_missing_terminal_fails():
    with pytest.raises(measure.MeasureError):
        measure.pair_voltages({"drain": [[1.0]], "gate": [[1.0]], "source": [[0.0]]}, measure.MOS_PAIRS)


def test_garbled_voltage_fails():
    terminals = {"drain": [[1.0]], "gate": [[np.nan]], "source": [[0.0]], "bulk": [[0.0]]}
    with pytest.raises(measure.MeasureError):
        measure.pair_voltages(terminals, measure.MOS_PAIRS)


def test_unequal_shapes_fail():
    terminals = {"drain": [[1.0, 1.0]], "gate": [[1.0]], "source": [[0.0]], "bulk": [[0.0]]}
    with pytest.raises(measure.MeasureError):
        measure.pair_voltages(terminals, measure.MOS_PAIRS)


def test_zero_rating_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_stress({"gate-source": np.array([1.0])}, [0.0])


# ------------------------------------------------------------------------------
# MOS and rppd walker
# ------------------------------------------------------------------------------
def test_mos_walker_maps_nodes_through_levels():
    found = mosfets()
    assert [device.device for device in found] == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.xinv.xn0", "xdut.xinv.xp0"]
    assert found[2].drain == "xdut.out"
    assert (found[0].drain, found[0].gate, found[0].source, found[0].bulk) == ("a", "b", "vdd", "0")
    assert found[1].source == "xdut.x1.mid" and found[1].model == "sg13_hv_nmos"
    assert (found[3].gate, found[3].source, found[3].bulk) == ("a", "vdd", "vdd")


def test_rppd_walker():
    found = netlist.resistors((CASES / "netlist_mos_levels.spice").read_text(), TOP)
    assert found == [netlist.Resistor("xdut.x1.xr1", "xdut.x1.mid", "vdd", "0")]


def test_mos_walker_refuses_three_nodes():
    with pytest.raises(netlist.NetlistError):
        netlist.mosfets(".subckt top a b\nxm1 a b 0 sg13_lv_nmos w=1u l=1u\n.ends\n", "xdut a b top")


def test_mos_walker_without_mos_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.mosfets(".subckt top a\nr1 a 0 1\n.ends\n", "xdut n top")


# ------------------------------------------------------------------------------
# Figures from operating points
# ------------------------------------------------------------------------------
def samples(gate_b=1.6):
    """Two operating points of the case netlist; the copy device xm1 sees
    gate_b from gate to bulk in the second."""
    first = {"v(a)": 0.9, "v(b)": 1.0, "v(vdd)": 1.2, "v(xdut.x1.mid)": 0.4, "v(xdut.out)": 0.3}
    second = {"v(a)": 1.0, "v(b)": gate_b, "v(vdd)": 1.2, "v(xdut.x1.mid)": 0.8, "v(xdut.out)": 0.2}
    return [first, second]


def test_mos_stress_known_answer():
    figures, line, table = simulate.mos_stress(mosfets(), simulate.node_reader(samples()))
    assert figures["mos_stress_ratio_max"] == pytest.approx(1.6 / 1.65)
    assert figures["mos_lv_vgb_max_v"] == pytest.approx(1.6)
    assert figures["mos_hv_vgs_max_v"] == pytest.approx(0.8)
    assert figures["mos_lv_vds_max_v"] == pytest.approx(1.0)
    assert "xdut.x1.xm1" in line and "gate-bulk" in line
    assert len(table.splitlines()) == 5


def test_mos_stress_over_a_transient():
    data = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 1.0]), "v(b)": np.array([0.0, 1.2]),
            "v(vdd)": np.array([1.2, 1.2]), "v(xdut.x1.mid)": np.array([0.0, 0.0]),
            "v(xdut.out)": np.array([1.2, 0.0])}
    figures, line, _ = simulate.mos_stress(mosfets(), simulate.node_reader(data))
    assert figures["mos_hv_vgb_max_v"] == pytest.approx(1.2)
    assert figures["mos_lv_vgb_max_v"] == pytest.approx(1.2)
    assert figures["mos_stress_ratio_max"] == pytest.approx(1.2 / 1.65)


def test_mos_stress_missing_node_fails():
    points = samples()
    del points[1]["v(xdut.x1.mid)"]
    with pytest.raises(measure.MeasureError):
        simulate.mos_stress(mosfets(), simulate.node_reader(points))


def test_unknown_model_has_no_rating():
    device = netlist.Mosfet("xdut.xm", "sg13_xx_nmos", "a", "b", "0", "0")
    with pytest.raises(measure.MeasureError):
        simulate.rating_v(device)


def test_vmax_warnings_name_the_resistors():
    assert simulate.vmax_warned((CASES / "vmax_warnings.log").read_text()) == ["xdut.x1.xr1"]


def test_warned_resistor_voltages():
    resistors = netlist.resistors((CASES / "netlist_mos_levels.spice").read_text(), TOP)
    log = (CASES / "vmax_warnings.log").read_text()
    figures, line = simulate.resistor_voltages(resistors, simulate.vmax_warned(log), simulate.node_reader(samples()))
    assert figures["rppd_vmax_warned"] == 1
    assert figures["rppd_warned_voltage_max_v"] == pytest.approx(1.2)
    assert "second-body" in line


def test_warning_on_an_unknown_resistor_fails():
    resistors = netlist.resistors((CASES / "netlist_mos_levels.spice").read_text(), TOP)
    log = (CASES / "vmax_warnings_unknown.log").read_text()
    with pytest.raises(measure.MeasureError):
        simulate.resistor_voltages(resistors, simulate.vmax_warned(log), simulate.node_reader(samples()))


# ------------------------------------------------------------------------------
# Power bench
# ------------------------------------------------------------------------------
def test_power_figures_hold_the_mos_stress():
    from test_power import waveforms
    data, found = waveforms()
    devices = [netlist.Mosfet("xdut.xm", "sg13_lv_nmos", "c", "c", "e", "0"),
               netlist.Mosfet("xdut.xs", "sg13_hv_nmos", "c", "e", "0", "0")]
    results = power.figures(data, found, devices)
    assert results["mos_stress_ratio_max"] == pytest.approx(2.0 / 1.65)
    assert results["mos_hv_vds_max_v"] == pytest.approx(2.0)
    assert "xdut.xm" in results["mos_stress_worst"]


def test_power_mos_stress_without_its_node_fails_alone():
    from test_power import waveforms
    data, found = waveforms()
    device = netlist.Mosfet("xdut.xm", "sg13_lv_nmos", "c", "nowhere", "e", "0")
    results = power.figures(data, found, [device])
    assert isinstance(results["mos_stress_ratio_max"], Exception)
    assert results["supply_current_ma"] == pytest.approx(12.0)
