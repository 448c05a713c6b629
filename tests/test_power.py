# ==============================================================================
# test_power.py   power bench figures from known waveforms
# ==============================================================================
import numpy as np
import pytest

from pewter_steer import netlist, power


def waveforms(tail_final=1e-3, room_down=0.9, room_active=0.7):
    time = np.linspace(0, power.STOP_NS * 1e-9, 6501)
    released = (time >= power.RELEASE_NS * 1e-9) & (time < power.ENTRY_NS * 1e-9)
    rise = 1 - np.exp(-(time - power.RELEASE_NS * 1e-9) / 5e-9)
    tail = np.where(released, tail_final * rise, 0.0)
    data = {"time": time, "i(vdd)": np.where(released, -12e-3, -2e-6), "i(vddd)": np.full_like(time, -0.5e-6),
            "i(virefs)": np.full_like(time, -100e-6), "v(c)": np.full_like(time, 2.0), "v(e)": np.full_like(time, 0.7),
            "v(vdd)": np.full_like(time, 2.5), "v(iref)": np.where(released, 2.5 - room_active, 2.5 - room_down)}
    for pair in power.TAILS.values():
        for path in pair:
            data[power.current(f"q.{path}.qnpn13g2")] = tail / 2
    data["@q.xq.qnpn13g2[ic]"] = np.where(released, 1e-3, 0.0)
    return data, [netlist.Transistor("q.xq.qnpn13g2", "c", "b", "e")]


def test_known_waveforms():
    data, found = waveforms()
    results = power.figures(data, found)
    assert results["power_down_current_ua"] == pytest.approx(2.5)
    assert results["supply_current_ma"] == pytest.approx(12.0)
    assert results["iref_ua"] == pytest.approx(100.0)
    assert results["wake_up_ns"] == pytest.approx(5 * np.log(50), rel=0.02)
    assert results["vce_max_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("room_down, room_active", [(0.9, 0.7), (0.7, 0.9)])
def test_iref_room_takes_the_worse_window(room_down, room_active):
    data, found = waveforms(room_down=room_down, room_active=room_active)
    assert power.figures(data, found)["iref_room_v"] == pytest.approx(0.7)


def test_iref_room_ignores_the_release_transient():
    data, found = waveforms()
    time = data["time"]
    between = (time > power.RELEASE_NS * 1e-9) & (time < power.ACTIVE_WINDOW_NS[0] * 1e-9)
    data["v(iref)"] = np.where(between, 2.4, data["v(iref)"])
    assert power.figures(data, found)["iref_room_v"] == pytest.approx(0.7)


def test_missing_iref_voltage_fails_its_figure_alone():
    data, found = waveforms()
    del data["v(iref)"]
    results = power.figures(data, found)
    assert isinstance(results["iref_room_v"], Exception)
    assert results["supply_current_ma"] == pytest.approx(12.0)


def test_zero_tail_leaves_the_other_figures():
    data, found = waveforms(tail_final=0.0)
    results = power.figures(data, found)
    assert isinstance(results["wake_up_ns"], Exception)
    assert results["supply_current_ma"] == pytest.approx(12.0)


def test_missing_supply_fails():
    data, found = waveforms()
    del data["i(vddd)"]
    with pytest.raises(power.PowerError):
        power.figures(data, found)


def test_committed_deck_matches_the_writer():
    assert power.deck_text() == (power.simulate.ROOT / "benches" / "power.sp").read_text()


def test_clock_spikes_count_in_the_power_down_current():
    data, found = waveforms()
    time = data["time"]
    edges = np.arange(100, 200, power.CLOCK_NS) * 1e-9
    spikes = np.concatenate([edge + np.array([-1e-15, 0.0, 25e-12, 50e-12, 50e-12 + 1e-15]) for edge in edges])
    dense = np.unique(np.concatenate([time, spikes]))
    spiked = {name: np.interp(dense, time, values) for name, values in data.items()}
    for edge in edges:
        spiked["i(vddd)"][(dense >= edge) & (dense <= edge + 50e-12)] = -100.5e-6
    # 100 uA for 50 ps in every 10 ns period adds 0.5 uA
    assert power.figures(spiked, found)["power_down_current_ua"] == pytest.approx(3.0, rel=0.01)
