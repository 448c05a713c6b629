# ==============================================================================
# test_startup.py   start-up bench: sequence times, the counted window, the deck
# ==============================================================================
import re

import numpy as np
import pytest

from pewter_steer import netlist, power, startup

VDD, VDDD = 2.5, 1.2


def test_stated_release_follows_the_later_supply():
    inside, up, release, stop = startup.times(startup.SEQUENCES["vddd_first"], VDD, VDDD)
    assert inside == pytest.approx(1000 + 100 * 2.4 / 2.5)
    assert up == 1100
    assert release == pytest.approx(inside + startup.RELEASE_AFTER_NS)
    assert stop == pytest.approx(release + startup.AFTER_RELEASE_NS)


def test_early_release_follows_the_ramps():
    _, up, release, _ = startup.times(startup.SEQUENCES["early"], VDD, VDDD)
    assert (up, release) == (100, 150)


def test_every_sequence_but_early_is_stated():
    assert set(startup.STATED) == set(startup.SEQUENCES) - {"early"}


def waveforms():
    """VDD and VDDD ramp in 0 to 100 ns; act rises with VDD while PD is low."""
    time = np.linspace(0, 400e-9, 4001)
    vdd = np.minimum(time / 100e-9, 1.0) * VDD
    vddd = np.minimum(time / 100e-9, 1.0) * VDDD
    act = np.where(time > 200e-9, vdd, 0.0)
    data = {"time": time, "v(vdd)": vdd, "v(vddd)": vddd, f"v({startup.ACT})": act,
            "v(c)": np.full_like(time, 1.2), "v(e)": np.full_like(time, 0.0)}
    data[power.current("q.xq.qnpn13g2")] = np.where(time > 50e-9, 1e-3, 0.0)
    return data, [netlist.Transistor("q.xq.qnpn13g2", "c", "b", "e")]


def test_counts_only_with_act_high_and_both_supplies_in_range():
    data, found = waveforms()
    time = data["time"]
    # 2.3 V while VDD ramps (act low): not counted; 2.0 V while act is low with
    # the supplies up: not counted; 1.4 V once act is high: counted
    data["v(c)"] = np.select([time < 100e-9, time < 200e-9], [2.3, 2.0], 1.4)
    worst, device, at_s = startup.vce_max(data, found)
    assert worst == pytest.approx(1.4)
    assert device == "q.xq.qnpn13g2"
    assert at_s > 200e-9


def test_a_supply_below_its_range_is_not_counted():
    data, found = waveforms()
    data[f"v({startup.ACT})"] = data["v(vdd)"]
    data["v(c)"] = np.where(data["v(vdd)"] < startup.VDD_MIN - 0.01, 2.3, 1.3)
    assert startup.vce_max(data, found)[0] == pytest.approx(1.3)


def test_act_never_high_fails():
    data, found = waveforms()
    data[f"v({startup.ACT})"] = np.zeros_like(data["time"])
    with pytest.raises(startup.StartupError):
        startup.vce_max(data, found)


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    pairs = re.findall(r"(\S+)n (\S+)", line[line.index("pwl(") + 4:line.rindex(")")])
    return [(float(time), level) for time, level in pairs]


@pytest.mark.parametrize("name", sorted(startup.SEQUENCES))
def test_pd_is_high_from_the_start_until_the_release(name):
    text = startup.deck_text(name, "header.spice", "cells.spice", VDD, VDDD, [])
    _, _, release, _ = startup.times(startup.SEQUENCES[name], VDD, VDDD)
    points = pwl_points(text, "vpd")
    assert points[0] == (0.0, "{vddd}")
    assert [level for time, level in points if time <= release] == ["{vddd}"] * (len(points) - 1)
    assert points[-1] == (pytest.approx(release + startup.EDGE_NS), "0")
