# ==============================================================================
# test_gates.py   gate netlist to kit-cell SPICE
# ==============================================================================
import pathlib
import re

import pytest

from pewter_steer import gates, power

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent

SMALL = (CASES / "gates_small.v").read_text()


@pytest.fixture(scope="module")
def kit():
    return gates.kit_library()


def convert(text, kit):
    return gates.spice(gates.parse(text), kit, "gates_small.v")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_small_netlist_gives_its_known_subcircuit(kit):
    assert convert(SMALL, kit) == (CASES / "gates_small.spice").read_text()


def test_kit_pin_order_is_followed_not_the_verilog_order(kit):
    assert kit["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    lines = convert(SMALL, kit).splitlines()
    flop = next(line for line in lines if line.startswith("x_3_"))
    assert flop.split()[1:5] == ["q", "clk", "n_0_", "rst_n"]


@pytest.mark.parametrize("first, second", [("A", "B_N"), ("B_N", "A")])
def test_two_inputs_land_on_their_own_pins_in_either_order(kit, first, second):
    nets = {"A": "d[1]", "B_N": "d[0]"}
    text = SMALL.replace("    .B_N(_1_),\n    .A(d[1]),", f"    .{first}({nets[first]}),\n    .{second}({nets[second]}),")
    line = next(line for line in convert(text, kit).splitlines() if line.startswith("x_5_"))
    assert line.split()[1:4] == ["y", "d1", "d0"]


def test_kit_library_reads_continued_subckt_lines():
    found = gates.kit_pins(".subckt cell_a Y\n+ A B VDD VSS\n.ends\n.subckt cell_b X A VDD VSS w=1\n")
    assert found == {"cell_a": ["Y", "A", "B", "VDD", "VSS"], "cell_b": ["X", "A", "VDD", "VSS"]}


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, reason", [
    ("endmodule", "", "no endmodule"),
    ("    .D(_0_),\n", "    .D(),\n", "not connected"),
    ("    .D(_0_),\n", "", "not connected"),
    (".RESET_B(rst_n)", ".RST(rst_n)", "no pin RST"),
    ("sg13g2_inv_1 _4_", "sg13g2_nokit_1 _4_", "not a cell of the kit"),
    (".A(d[1]),\n    .Y(_0_)", ".A(d),\n    .Y(_0_)", "takes 2 bits"),
    (".B(d[0])", ".B(d[2])", "outside the net's range"),
    (".B(d[0])", ".B(e)", "not declared"),
    ("  assign q = \\store.q ;", "  assign q = qb;", "needs a cell between them"),
    ("  wire _0_;", "  wire _0_ ?", "unexpected text"),
    ("  input clk;", "", "no direction"),
])
def test_garbled_netlist_fails(kit, old, new, reason):
    assert old in SMALL
    with pytest.raises(gates.GatesError, match=reason):
        convert(SMALL.replace(old, new, 1), kit)


def test_nets_that_would_share_a_node_fail(kit):
    text = SMALL.replace("  wire _1_;", "  wire _1_;\n  wire n_0_;").replace(".B_N(_1_)", ".B_N(n_0_)")
    with pytest.raises(gates.GatesError, match="share the node"):
        convert(text.replace("  assign _1_ = 1'b1;\n", ""), kit)


def test_empty_library_fails():
    with pytest.raises(gates.GatesError):
        gates.kit_pins("* no cells here\n")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(gates.GatesError, match="no kit cell library"):
        gates.kit_library(tmp_path / "nokit")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(gates.GatesError, match="no gate netlist"):
        gates.main([str(tmp_path / "absent.v"), str(tmp_path / "out.spice")])


# ------------------------------------------------------------------------------
# The power bench's view of the logic
# ------------------------------------------------------------------------------
def test_power_bench_follows_the_rtl_port_order():
    text = (ROOT / "logic/rtl/phase_logic.sv").read_text()
    header = text[text.index("module phase_logic"):text.index(");")]
    expanded = []
    for width, name in re.findall(r"(?m)^\s*(?:input|output)\s+logic\s+(\[\d+:\d+\])?\s*(\w+)", header):
        if width:
            left, right = map(int, width[1:-1].split(":"))
            expanded += [f"{name}{index}" for index in range(left, right - 1, -1)]
        else:
            expanded.append(name)
    assert tuple(expanded) == power.LOGIC_PORTS
