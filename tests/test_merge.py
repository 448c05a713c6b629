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
