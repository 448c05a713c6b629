# ==============================================================================
# test_merge.py   extracted fingers joined as the schematic's devices
# ==============================================================================
import pathlib

import pytest

from pewter_steer import merge

CASES = pathlib.Path(__file__).parent / "cases"


def devices():
    return merge.schematic_devices((CASES / "merge_schematic.spice").read_text(), "top")


def test_schematic_devices_name_nets_as_the_extraction():
    found = devices()
    assert found[(frozenset({"d", "x1_mid"}), "g", "vss", "sg13_lv_nmos")] == [3]
    assert found[(frozenset({"x1_mid", "s"}), "g", "vss", "sg13_hv_nmos")] == [1, 1]


def test_fingers_join_and_units_stay_apart():
    text, fingers, written, dummies = merge.merge((CASES / "merge_extracted.spice").read_text(), devices())
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert (fingers, written, dummies) == (5, 3, 1)
    switch = merge.split(lines[0])[3]
    assert switch["ng"] == "3"
    assert float(switch["w"]) == pytest.approx(3e-6)
    assert float(switch["as"]) == pytest.approx(0.8e-12)
    assert [merge.split(line)[3]["ng"] for line in lines[1:]] == ["1", "1"]
    assert "Cw0 d vss 1.5e-15" in text


def test_a_finger_count_unlike_the_schematic_fails():
    text = (CASES / "merge_extracted.spice").read_text().replace("X2 d g x1_mid", "X2 d g x1_other")
    with pytest.raises(merge.MergeError):
        merge.merge(text.replace("X1 x1_mid g d", "X1 x1_other g d"), devices())


def test_a_garbled_number_fails():
    text = (CASES / "merge_extracted.spice").read_text().replace("ad=0.2p pd=2.4u as=0.3p", "ad=0.2q pd=2.4u as=0.3p", 1)
    with pytest.raises(merge.MergeError):
        merge.merge(text, devices())


# ------------------------------------------------------------------------------
# Junction figures on their own nets
# ------------------------------------------------------------------------------
# X1 is listed source first. On net d the fingers have areas 0.5p, 0.7p and
# 0.4p and perimeters 3u, 4u and 2.6u; on x1_mid 0.1p, 0.2p and 0.1p, 1u, 1.4u
# and 1u. Adding by name instead would give 1.1p on d and 0.9p on x1_mid.
ON_D = (1.6e-12, 9.6e-6)
ON_MID = (0.4e-12, 3.4e-6)


def junctions(line):
    """{net: (area, perimeter)} of the drain and source of a joined line."""
    _, nodes, _, params = merge.split(line)
    return {nodes[0]: (float(params["ad"]), float(params["pd"])),
            nodes[2]: (float(params["as"]), float(params["ps"]))}


def swapped_case(first):
    lines = (CASES / "merge_swapped.spice").read_text().splitlines()
    fingers = [line for line in lines if line.startswith("X")]
    fingers.sort(key=lambda line: line.split()[0] != first)
    rest = iter(fingers)
    return "\n".join(next(rest) if line.startswith("X") else line for line in lines) + "\n"


@pytest.mark.parametrize("first, order", [("X0", ["d", "g", "x1_mid", "vss"]),
                                          ("X1", ["x1_mid", "g", "d", "vss"])])
def test_junction_areas_stay_on_their_nets(first, order):
    text, fingers, written, _ = merge.merge(swapped_case(first), devices())
    (line,) = [line for line in text.splitlines() if line.startswith("X")]
    assert (fingers, written) == (3, 1)
    assert merge.split(line)[0] == first
    assert merge.split(line)[1] == order
    found = junctions(line)
    assert found["d"] == pytest.approx(ON_D, rel=1e-6)
    assert found["x1_mid"] == pytest.approx(ON_MID, rel=1e-6)
    assert float(merge.split(line)[3]["w"]) == pytest.approx(3e-6)


def test_a_blank_line_is_kept():
    text, _, _, _ = merge.merge((CASES / "merge_swapped.spice").read_text(), devices())
    lines = text.splitlines()
    assert lines.count("") == 1
    assert lines[lines.index("") + 1] == "Cw0 d vss 1.5e-15"


def test_a_finger_without_an_area_fails():
    text = (CASES / "merge_swapped.spice").read_text().replace(" as=0.7p", "", 1)
    with pytest.raises(merge.MergeError):
        merge.merge(text, devices())


def test_a_capacitor_gets_its_drain_figures_on_its_source():
    text = "\n".join(["* extracted", ".subckt top d g s vss",
                      "X0 e g e vss sg13_lv_nmos ad=0.51p pd=3.68u as=91.6p ps=477u w=1.5u l=1.5u",
                      "X1 f g f vss sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=1.5u", ".ends"]) + "\n"
    merged, _, written, _ = merge.merge(text, {})
    assert written == 2
    first, second = (merge.split(line)[3] for line in merged.splitlines() if line.startswith("X"))
    assert (first["as"], first["ps"]) == ("5.1e-13", "3.68e-06")
    assert (second["as"], second["ps"]) == ("1.02e-12", "6.68e-06")
