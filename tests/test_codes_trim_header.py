# ==============================================================================
# test_codes_trim_header.py   code table, trim choice and typical header
# ==============================================================================
import math

import pytest

from pewter_steer import codes, header, measure, states, trim


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------
def share_of_i(steer, a=0.2):
    groups = (a, 0.5 - a, 0.5)
    return sum(weight for bit, weight in enumerate(groups) if steer >> bit & 1)


@pytest.mark.parametrize("code", codes.CODES)
def test_ideal_weights_give_the_code_phase(code):
    """With a linear cell and the ideal split the vector lands near k steps."""
    a = math.sin(math.radians(22.5)) / (math.sin(math.radians(22.5)) + math.cos(math.radians(22.5)))
    control = codes.controls(code)
    weight_i = share_of_i(control.steer, a) * (-1 if control.sign_i else 1)
    weight_q = (1 - share_of_i(control.steer, a)) * (-1 if control.sign_q else 1)
    phase = math.degrees(math.atan2(weight_q, weight_i)) % 360
    assert phase == pytest.approx(code * 22.5, abs=0.01)


def test_code_table_words():
    assert codes.controls(0).word() == 0b00111
    assert codes.controls(5).word() == 0b01001
    assert codes.controls(13).word() == 0b10001
    assert codes.controls(10).word() == 0b11100


def test_code_outside_the_table_fails():
    with pytest.raises(ValueError):
        codes.controls(16)


def test_trim_levels_are_twos_complement():
    assert codes.trim_levels(0) == {f"trim{bit}": 0 for bit in range(5)}
    assert codes.trim_levels(-1) == {f"trim{bit}": 1 for bit in range(5)}
    assert codes.trim_levels(5) == {"trim0": 1, "trim1": 0, "trim2": 1, "trim3": 0, "trim4": 0}
    with pytest.raises(ValueError):
        codes.trim_levels(16)


# ------------------------------------------------------------------------------
# Trim choice
# ------------------------------------------------------------------------------
def test_trim_picks_the_balanced_code():
    gain_i = {code: 0.2 * code for code in trim.TRIM_CODES}
    gain_q = {code: 0.6 for code in trim.TRIM_CODES}
    assert trim.choose_trim(gain_i, gain_q) == 3


def test_trim_follows_the_sign_of_the_imbalance():
    gain_i = {code: 0.2 * code for code in trim.TRIM_CODES}
    gain_q = {code: -0.6 for code in trim.TRIM_CODES}
    assert trim.choose_trim(gain_i, gain_q) == -3


def test_trim_tie_goes_to_the_smaller_code():
    gain_i = {-1: 0.1, 1: -0.1, 2: 0.5}
    gain_q = {-1: 0.0, 1: 0.0, 2: 0.0}
    assert trim.choose_trim(gain_i, gain_q) == -1
    assert trim.choose_trim(dict(reversed(gain_i.items())), gain_q) == -1


@pytest.mark.parametrize("gain_q", [{0: 0.0}, {0: math.nan, 1: 0.0}, {}])
def test_trim_refuses_bad_data(gain_q):
    with pytest.raises(trim.TrimError):
        trim.choose_trim({0: 0.0, 1: 0.0}, gain_q)


# ------------------------------------------------------------------------------
# Typical header
# ------------------------------------------------------------------------------
SLOW = """* slow sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=3 method=gear
.temp -40
.param vdd=2.4
.param vddd=1.08
"""


def test_header_moves_to_typical_and_keeps_the_sample():
    text = header.typical_header(SLOW)
    assert "mos_tt_mismatch" in text and "mos_ss" not in text
    assert "res_typ_mismatch" in text and "hbt_typ_mismatch" in text and "dio_tt" in text
    assert ".temp 27" in text and ".param vdd=2.5" in text and ".param vddd=1.2" in text
    assert ".option seed=3" in text


def test_header_without_temperature_fails():
    with pytest.raises(header.HeaderError):
        header.typical_header(SLOW.replace(".temp -40\n", ""))


def test_header_with_an_unknown_section_fails():
    with pytest.raises(header.HeaderError):
        header.typical_header(SLOW.replace("hbt_wcs", "hbt_odd"))


def test_trim_estimate_interpolates_the_crossing():
    gain_i = {-16: -3.2, 0: 0.0, 15: 3.0}
    gain_q = {code: 1.0 for code in gain_i}
    assert trim.estimate(gain_i, gain_q) == 5
    gain_q = {code: -1.0 for code in gain_i}
    assert trim.estimate(gain_i, gain_q) == -5


def test_trim_estimate_without_a_crossing_takes_the_nearer_end():
    gain_i = {-16: 0.0, 0: 1.0, 15: 2.0}
    assert trim.estimate(gain_i, {code: 5.0 for code in gain_i}) == 15
    assert trim.estimate(gain_i, {code: -5.0 for code in gain_i}) == -16


def test_trim_margin_counts_to_the_nearer_end():
    assert trim.margin(0) == 15
    assert trim.margin(-16) == 0
    assert trim.margin(15) == 0
    assert trim.margin(-3) == 13
    assert trim.margin(4) == 11


@pytest.mark.parametrize("code", [16, -17, None, 2.5])
def test_trim_margin_refuses_a_code_outside_the_range(code):
    with pytest.raises(trim.TrimError):
        trim.margin(code)


def test_trim_neighbours_stay_in_range():
    assert trim.neighbours(15) == [14, 15]
    assert trim.neighbours(0) == [-1, 0, 1]
    assert trim.neighbours(-16, span=2) == [-16, -15, -14]


def _difference(codes, balance):
    """I gains that rise 0.09 dB a code against a flat Q gain."""
    return {code: 0.09 * (code - balance) for code in codes}, {code: 0.0 for code in codes}


def test_trim_settled_when_the_best_code_has_both_neighbours():
    gain_i, gain_q = _difference([-16, 0, 15, 2, 3, 4], 3.2)
    assert trim.choose_trim(gain_i, gain_q) == 3
    assert trim.unsettled(gain_i, gain_q) == []


def test_trim_unsettled_asks_for_the_code_past_the_edge():
    gain_i, gain_q = _difference([-16, 0, 15, 2, 3, 4], 4.8)
    assert trim.choose_trim(gain_i, gain_q) == 4
    assert trim.unsettled(gain_i, gain_q) == [5]


def test_trim_settled_at_the_end_of_the_range():
    gain_i, gain_q = _difference([-16, -15, 0, 15], -20.0)
    assert trim.unsettled(gain_i, gain_q) == []


def test_state_table_takes_phase_against_code_zero():
    phases = [10.0 + 22.5 * code + (3.0 if code == 5 else 0.0) for code in range(16)]
    errors = measure.state_phase_errors(phases)
    text = states.state_table(phases, errors, [8.0 - 0.1 * code for code in range(16)])
    rows = text.splitlines()
    assert len(rows) == 17 and rows[0].split() == ["code", "phase_deg", "error_deg", "gain_db"]
    assert rows[1].split() == ["0000", "0.00", "0.00", "8.00"]
    assert rows[6].split() == ["0101", "115.50", "3.00", "7.50"]
    assert rows[16].split()[:3] == ["1111", "-22.50", "0.00"]
