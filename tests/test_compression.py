# ==============================================================================
# test_compression.py   transistor tone sweep bench
# ==============================================================================
import math

import numpy as np
import pytest

from pewter_steer import codes, compression, measure, model, simulate


@pytest.mark.parametrize("pair", [(-12.3, -11.6), (-11.6, -12.3)])
def test_difference_is_a_magnitude_in_either_order(pair):
    assert compression.p1db_difference(*pair) == pytest.approx(0.7)


@pytest.mark.parametrize("pair", [(math.nan, -11.6), (-12.3, math.inf), (None, -11.6)])
def test_difference_of_a_missing_point_fails(pair):
    with pytest.raises((measure.MeasureError, TypeError)):
        compression.p1db_difference(*pair)


def test_levels_sit_on_the_model_grid_and_rise():
    levels = np.array(compression.LEVELS_DBM)
    assert np.all(np.diff(levels) > 0)
    assert np.all(np.isin(levels[levels >= -35], model.LEVELS_DBM))
    # The first two must lie far enough below compression to set the gain.
    assert levels[1] <= -30


def test_bench_drives_a_differential_tone_into_the_macro():
    text = compression.bench_lines()
    assert "vsrcp   srcp    0  dc 0 sin(0 1m 2.4e+10)" in text
    assert "vsrcn   srcn    0  dc 0 sin(0 -1m 2.4e+10)" in text
    assert simulate.TOP in text
    assert "rsrcp   srcp    rfin_p  50" in text and "cloadn  rfout_n 0  50f" in text
    for line in simulate.control_lines():
        assert f"v{line:<7} {line:<7} 0  0" in text


def test_state_under_test_has_both_cells_at_half_share():
    assert codes.controls(compression.CODE).steer == 0b100


def test_missing_tone_files_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "run", lambda text, folder, name: "")
    with pytest.raises(simulate.SimulationError):
        compression.run_circuit_tone({"header": "h.spice", "netlist": "c.spice", "vddd": "1.2"}, tmp_path)
