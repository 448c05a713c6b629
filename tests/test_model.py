# ==============================================================================
# test_model.py   model fits, compression and agreement figures
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from pewter_steer import codes, measure, model, simulate

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FILTER_TRUE = {"cpin": 12e-15, "cin": 0.75e-12, "rbias": 1.4e3, "lind": 520e-12, "rind": 8.0, "cwind": 4e-15,
               "rshunt": 900.0, "rbranch": 180.0, "cbranch": 95e-15, "cfollow": 18e-15, "gfollow": -0.6e-3}
SHARES = np.array([1.0, 0.82, 0.5, 0.18, 0.0])


def synthetic_filter(values):
    frequencies = np.linspace(*model.FILTER_SWEEP)
    return {"frequency": frequencies, **model.filter_response(values, frequencies)}


def law_weights(terms, shares):
    return np.array([model.weight(terms, share) if share > 0 else 0j for share in shares])


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------
def test_complex_columns_pair_up():
    table = model.read_table(CASES / "model_wrdata_complex.txt")
    assert table["v(outp)"][0] == pytest.approx(0.1 + 0.2j)
    assert table["v(outn)"][0] == pytest.approx(-0.1 - 0.2j)


def test_real_columns_stay_real():
    table = model.read_table(CASES / "model_wrdata_real.txt")
    assert table["d01"] == pytest.approx([-2e-3, -2.5e-3])
    assert np.isrealobj(table["time"])


@pytest.mark.parametrize("name", ["model_wrdata_garbled.txt", "model_wrdata_empty.txt", "model_wrdata_absent.txt"])
def test_bad_result_files_fail(name):
    with pytest.raises(simulate.SimulationError):
        model.read_table(CASES / name)


def test_missing_column_fails():
    table = model.read_table(CASES / "model_wrdata_complex.txt")
    with pytest.raises(simulate.SimulationError):
        model.column(table, "v(rfout_p)")


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------
def test_filter_fit_recovers_the_elements():
    values, worst = model.fit_filter(synthetic_filter(FILTER_TRUE))
    assert worst < 1e-3
    for name in ("lind", "rbranch", "cbranch", "cin"):
        assert values[name] == pytest.approx(FILTER_TRUE[name], rel=0.03), name
    assert values["gfollow"] == pytest.approx(FILTER_TRUE["gfollow"], rel=0.1)


def test_filter_fit_keeps_a_positive_follower_conductance_positive():
    positive = FILTER_TRUE | {"gfollow": 0.4e-3}
    values, _ = model.fit_filter(synthetic_filter(positive))
    assert values["gfollow"] == pytest.approx(0.4e-3, rel=0.1)


def test_filter_response_of_lossless_branches():
    # With the coupling and loads out of the way each branch carries
    # i = V / Z, Z = jwL + R + 1/(jwC), so V_I = V (1 - 2 jwL / Z) and
    # V_Q = V_I - 2 R i.
    lind, rbranch, cbranch = 650e-12, 150.0, 135e-15
    ideal = {"cpin": 1e-21, "cin": 1e-9, "rbias": 1e12, "lind": lind, "rind": 0.0, "cwind": 1e-21, "rshunt": 1e15,
             "rbranch": rbranch, "cbranch": cbranch, "cfollow": 1e-21, "gfollow": 0.0}
    omega = 2 * math.pi * 24e9
    branch = 1j * omega * lind + rbranch + 1 / (1j * omega * cbranch)
    response = model.filter_response(ideal, [24e9])
    pins = response["pins"][0]
    assert response["i"][0] / pins == pytest.approx(1 - 2j * omega * lind / branch, rel=1e-3)
    assert response["q"][0] / pins == pytest.approx(1 - 2 * (1j * omega * lind + rbranch) / branch, rel=1e-3)
    assert pins == pytest.approx(branch / 2 / (branch / 2 + 100), rel=1e-3)


def test_filter_fit_refuses_short_or_broken_data():
    response = synthetic_filter(FILTER_TRUE)
    with pytest.raises(model.FitError):
        model.fit_filter({name: value[:4] for name, value in response.items()})
    broken = dict(response)
    broken["q"] = response["q"].copy()
    broken["q"][3] = np.nan
    with pytest.raises(model.FitError):
        model.fit_filter(broken)
    with pytest.raises(model.FitError):
        model.fit_filter({"frequency": response["frequency"], "pins": response["pins"]})


def test_filter_fit_refuses_a_response_no_network_gives():
    response = synthetic_filter(FILTER_TRUE)
    response["q"] = response["q"] * np.exp(1j * np.linspace(0, 0.5, response["q"].size))
    with pytest.raises(model.FitError):
        model.fit_filter(response)


# ------------------------------------------------------------------------------
# Output pole
# ------------------------------------------------------------------------------
def test_output_fit_recovers_load_and_capacitance():
    frequencies = np.linspace(*model.OUTPUT_SWEEP)
    impedance = 1 / (1 / 210.0 + 2j * math.pi * frequencies * 40e-15)
    conductance, capacitance = model.fit_output(frequencies, impedance)
    assert 1 / conductance == pytest.approx(210.0, rel=1e-6)
    assert capacitance == pytest.approx(40e-15, rel=1e-6)
    rload, cout = model.output_elements(conductance, capacitance)
    assert rload == pytest.approx(105.0)
    assert cout == pytest.approx(30e-15)


def test_output_fit_refuses_an_inductive_output():
    frequencies = np.linspace(*model.OUTPUT_SWEEP)
    impedance = 200.0 + 2j * math.pi * frequencies * 1e-9
    with pytest.raises(model.FitError):
        model.fit_output(frequencies, impedance)


def test_output_capacitance_below_the_bench_load_fails():
    with pytest.raises(model.FitError):
        model.output_elements(1 / 200.0, 20e-15)


# ------------------------------------------------------------------------------
# Cell weights
# ------------------------------------------------------------------------------
def test_weight_law_is_recovered():
    terms = (8 + 20j, 28 + 28j, -2 + 8j)
    found = model.fit_weight(SHARES, law_weights(terms, SHARES))
    for got, wanted in zip(found, terms):
        assert got == pytest.approx(wanted, rel=1e-6)


def test_negated_weights_give_a_negated_law():
    terms = (8 + 20j, 28 + 28j, -2 + 8j)
    found = model.fit_weight(SHARES, -law_weights(terms, SHARES))
    assert model.weight(found, 0.5) == pytest.approx(-model.weight(terms, 0.5), rel=1e-6)


def test_weight_of_a_plain_degenerated_pair():
    # g(x) = x / (2 V_T / I_T + R x) with 2 V_T / I_T = 10 ohm and R = 20 ohm
    found = model.fit_weight(SHARES, SHARES / (10 + 20 * SHARES))
    assert model.weight(found, 1.0) == pytest.approx(1 / 30, rel=1e-6)
    assert model.weight(found, 0.2) == pytest.approx(0.2 / 14, rel=1e-6)


def test_weight_fit_refuses_a_weight_off_its_law():
    weights = law_weights((8 + 20j, 28 + 28j, 0j), SHARES)
    weights[1] *= 1.2
    weights = np.append(weights, model.weight((8 + 20j, 28 + 28j, 0j), 0.65))
    with pytest.raises(model.FitError):
        model.fit_weight(np.append(SHARES, 0.65), weights)


def test_weight_fit_needs_three_conducting_shares():
    with pytest.raises(model.FitError):
        model.fit_weight([1.0, 0.5, 0.0], [0.03, 0.02, 0.0])
    with pytest.raises(model.FitError):
        model.fit_weight([1.0, 0.5, 0.2], [0.03, np.nan, 0.01])


def test_group_shares_from_the_steer_words():
    entries = [{"steer": steer, "sign": 0, "share": share}
               for steer, share in ((0b111, 1.0), (0b110, 0.82), (0b100, 0.5), (0b001, 0.18), (0b000, 0.0))]
    assert model.group_shares(entries) == pytest.approx((0.18, 0.32, 0.5))
    with pytest.raises(model.FitError):
        model.group_shares(entries[:2])


# ------------------------------------------------------------------------------
# Soft compression
# ------------------------------------------------------------------------------
def limiter_curve(drives, gain, level_v):
    """Fundamental of gain * level * tanh(drive sin / level), taken from a
    sampled wave as the bench takes it."""
    time = np.linspace(0, model.TONE["stop"], 801)
    outputs = []
    for drive in drives:
        wave = gain * level_v * np.tanh(drive * np.sin(2 * math.pi * 24e9 * time) / level_v)
        outputs.append(model.tone_amplitude(time, wave, 24e9, *model.TONE["window"]))
    return np.array(drives), np.array(outputs)


def test_describing_function_of_tanh():
    # Small drive passes, 1 dB of compression at 0.7127, a square wave of
    # peak 1 (fundamental 4/pi) at large drive.
    found = model.tanh_fundamental([1e-3, 0.7127, 200.0])
    assert found[0] == pytest.approx(1e-3, rel=1e-5)
    assert 20 * math.log10(found[1] / 0.7127) == pytest.approx(-1.0, abs=0.01)
    assert found[2] == pytest.approx(4 / math.pi, rel=1e-3)


def test_compression_of_a_linear_stage_is_zero():
    drives = np.array(model.TONE_DRIVES_V)
    assert model.compression_db(drives, 3 * drives) == pytest.approx(np.zeros(drives.size), abs=1e-12)


def test_limit_fit_recovers_a_tanh_limiter():
    curve = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.19)
    level, worst = model.fit_limit([curve])
    assert level == pytest.approx(0.19, rel=2e-3)
    assert worst < 0.02


def test_limit_fit_ignores_the_gain_of_each_curve():
    full = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.19)
    half = limiter_curve(model.TONE_DRIVES_V, 1.7, 0.19)
    level, _ = model.fit_limit([full, half])
    assert level == pytest.approx(0.19, rel=2e-3)


def test_limit_fit_of_two_limits_lies_between_in_either_order():
    low = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.17)
    high = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.21)
    first, _ = model.fit_limit([low, high])
    second, _ = model.fit_limit([high, low])
    assert first == pytest.approx(second, rel=1e-3)
    assert 0.175 < first < 0.205


def test_limit_fit_needs_one_decibel_of_compression():
    drives = np.array(model.TONE_DRIVES_V)
    with pytest.raises(model.FitError):
        model.fit_limit([limiter_curve(drives, 2.2, 2.0)])


def test_limit_fit_refuses_a_curve_no_tanh_follows():
    # Gain expansion by 2 dB before a hard limit
    drives = np.array(model.TONE_DRIVES_V)
    outputs = np.minimum(drives * 10 ** (np.clip(drives / 0.1, 0, 1) * 2 / 20), 0.2)
    with pytest.raises(model.FitError):
        model.fit_limit([(drives, outputs)])


def test_limit_fit_refuses_missing_or_garbled_curves():
    drives, outputs = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.19)
    broken = outputs.copy()
    broken[3] = np.nan
    for curve in ((drives, broken), (drives[:3], outputs[:3]), (drives[::-1], outputs[::-1]),
                  (drives, -outputs), ([], [])):
        with pytest.raises(model.FitError):
            model.fit_limit([curve])
    with pytest.raises(model.FitError):
        model.fit_limit([])


def test_available_power_of_a_known_source():
    # 1 mW from 100 ohm: V_rms^2 / (4 R) = 1 mW at a peak of sqrt(0.8) V
    assert model.available_dbm(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-9)
    assert model.available_dbm(2 * math.sqrt(0.8)) == pytest.approx(6.0206, abs=1e-4)
    assert model.open_amplitude(-10.0) == pytest.approx(math.sqrt(0.08), rel=1e-9)


def test_tone_amplitude_of_a_known_tone():
    time = np.linspace(0, 1.5e-9, 3001)
    signal = 0.3 * np.cos(2 * math.pi * 24e9 * time + 0.7) + 0.05
    assert model.tone_amplitude(time, signal, 24e9, 1e-9, 1.5e-9) == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model.tone_amplitude(time, signal, 24e9, 1e-9, 2e-9)


def test_p1db_of_a_tanh_limiter():
    # The fundamental of tanh(a sin wt) falls 1 dB below a at a = 0.7127.
    level_v = 0.2
    levels = np.concatenate([[-60.0], np.arange(-30.0, 10.5, 0.5)])
    time = np.linspace(0, 1.5e-9, 3001)
    outputs = []
    for dbm in levels:
        amplitude = float(model.open_amplitude(dbm))
        wave = level_v * np.tanh(amplitude * np.sin(2 * math.pi * 24e9 * time) / level_v)
        outputs.append(model.tone_amplitude(time, wave, 24e9, 1e-9, 1.5e-9))
    wanted = float(model.available_dbm(0.7127 * level_v))
    assert model.input_p1db(levels, outputs) == pytest.approx(wanted, abs=0.05)


def test_p1db_of_a_linear_stage_is_refused():
    levels = np.arange(-30.0, 10.0, 1.0)
    with pytest.raises(measure.MeasureError):
        model.input_p1db(levels, model.open_amplitude(levels) * 3)


def test_p1db_sweep_that_starts_compressed_is_refused():
    levels = np.arange(0.0, 10.0, 1.0)
    outputs = np.tanh(model.open_amplitude(levels) / 0.05)
    with pytest.raises(measure.MeasureError):
        model.input_p1db(levels, outputs)


def test_p1db_refuses_garbled_sweeps():
    with pytest.raises(measure.MeasureError):
        model.input_p1db([-10.0, -20.0, -30.0], [0.1, 0.01, 0.001])
    with pytest.raises(measure.MeasureError):
        model.input_p1db([-30.0, -20.0], [0.001, 0.01])
    with pytest.raises(measure.MeasureError):
        model.input_p1db([-30.0, -20.0, -10.0], [0.001, -0.01, 0.1])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_p1db_is_the_lowest_state(order):
    values = np.linspace(-20.0, -5.0, 16)[::order]
    assert model.worst_p1db(values) == pytest.approx(-20.0)
    with pytest.raises(measure.MeasureError):
        model.worst_p1db(values[:15])


# ------------------------------------------------------------------------------
# Agreement figure
# ------------------------------------------------------------------------------
def test_equal_phases_less_a_common_offset_agree():
    circuit = np.arange(16) * 21.0
    assert model.phase_difference_rms(circuit + 33.0, circuit) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_state_off_by_four_degrees(sign):
    circuit = (np.arange(16) * 22.5 + 170) % 360 - 180
    model_phases = circuit.copy()
    model_phases[6] += sign * 4.0
    assert model.phase_difference_rms(model_phases, circuit) == pytest.approx(1.0)
    assert model.phase_difference_rms(circuit, model_phases) == pytest.approx(1.0)


def test_a_reversed_rotation_is_far_off():
    circuit = np.arange(16) * 22.5
    assert model.phase_difference_rms(-circuit, circuit) > 90


def test_agreement_needs_sixteen_phases():
    with pytest.raises(measure.MeasureError):
        model.phase_difference_rms(np.zeros(15), np.zeros(15))
    with pytest.raises(measure.MeasureError):
        model.phase_difference_rms(np.full(16, np.nan), np.zeros(16))


# ------------------------------------------------------------------------------
# Control levels of the block decks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 5, 10, 15])
def test_block_levels_follow_the_code_table(code):
    state = codes.controls(code)
    levels = model.block_levels(code)
    for bit in range(3):
        assert levels[f"steer_i{bit}"] == state.steer >> bit & 1
        assert levels[f"steer_q{bit}"] == 1 - (state.steer >> bit & 1)
    assert (levels["sign_ip"], levels["sign_in"]) == (state.sign_i, 1 - state.sign_i)
    assert (levels["sign_qp"], levels["sign_qn"]) == (state.sign_q, 1 - state.sign_q)
    assert levels["trim_n4"] == 1 and levels["trim_p4"] == 0


def test_top_level_without_a_core_fails():
    text = ".subckt phase_shifter a b\nxqaf a b qaf\n.ends phase_shifter\n"
    with pytest.raises(simulate.SimulationError):
        model.top_instances(text)


# ------------------------------------------------------------------------------
# Compiled model against its own equations
# ------------------------------------------------------------------------------
def test_compiled_model_matches_its_equations(tmp_path):
    terms = {"i": (8 + 20j, 28 + 28j, -2 + 8j), "q": (9 + 18j, 26 + 30j, -1 + 7j)}
    values = model.card_values(FILTER_TRUE, (0.18, 0.32, 0.5), terms, 0.1, 100.0, 20e-15)
    card = model.model_card(values)
    osdi = model.compile_model(tmp_path)
    phases = model.run_model_states(tmp_path, osdi, card)

    response = model.filter_response(FILTER_TRUE, [model.FREQUENCY])
    load = 2 / (1 / 100.0 + 1j * model.OMEGA * 70e-15)
    for code in (0, 1, 4, 9, 14):
        state = codes.controls(code)
        share = sum(group for bit, group in enumerate((0.18, 0.32, 0.5)) if state.steer >> bit & 1)
        out = 0j
        if share > 0:
            out += (1 - 2 * state.sign_i) * model.weight(terms["i"], share) * response["i"][0]
        if share < 1:
            out += (1 - 2 * state.sign_q) * model.weight(terms["q"], 1 - share) * response["q"][0]
        wanted = measure.phase_deg(out * load, response["pins"][0])
        assert measure.wrap_deg(phases[code] - wanted) == pytest.approx(0.0, abs=0.05), code


def test_compiled_model_compresses_at_its_limit_at_every_share(tmp_path, monkeypatch):
    # Each cell limits at vlim at its bases whatever its share, so a state's
    # compression follows from the filter and the two weights alone.
    monkeypatch.setattr(model, "LEVELS_DBM", np.concatenate([[-50.0], np.arange(-30.0, 0.5, 1.0)]))
    terms = {"i": (8 + 20j, 28 + 28j, -2 + 8j), "q": (9 + 18j, 26 + 30j, -1 + 7j)}
    groups, vlim = (0.18, 0.32, 0.5), 0.2
    card = model.model_card(model.card_values(FILTER_TRUE, groups, terms, vlim, 100.0, 20e-15))
    found = model.run_model_compression(tmp_path, model.compile_model(tmp_path), card)

    response = model.filter_response(FILTER_TRUE, [model.FREQUENCY])
    for code in (0, 2, 4):
        state = codes.controls(code)
        share = sum(group for bit, group in enumerate(groups) if state.steer >> bit & 1)
        outputs = []
        for level in model.LEVELS_DBM:
            out = 0j
            for cell, cell_share, sign in (("i", share, state.sign_i), ("q", 1 - share, state.sign_q)):
                if cell_share > 0:
                    drive = response[cell][0] * model.open_amplitude(level)
                    limited = vlim * model.tanh_fundamental(abs(drive) / vlim)[0] / abs(drive)
                    out += (1 - 2 * sign) * model.weight(terms[cell], cell_share) * drive * limited
            outputs.append(abs(out))
        assert found[code] == pytest.approx(model.input_p1db(model.LEVELS_DBM, outputs), abs=0.1), code


# ------------------------------------------------------------------------------
# Share law of the input limit
# ------------------------------------------------------------------------------
DEGENERATED = (10.0 + 0j, 40.0 + 0j, 0j)      # 1/w = 10/x + 40


@pytest.mark.parametrize("exponent", [0.0, 0.6, 1.0])
def test_limit_exponent_recovered(exponent):
    # 1/w(1) = 50 and 1/w(0.5) = 60, so x w(1) / w(x) = 0.6 at x = 0.5
    ratio = 0.6
    found = model.limit_exponent(0.25, 0.25 * ratio ** exponent, DEGENERATED, 0.5)
    assert found == pytest.approx(exponent, abs=1e-9)


def test_limit_exponent_sign_follows_the_order_of_the_limits():
    assert model.limit_exponent(0.25, 0.2, DEGENERATED, 0.5) > 0
    assert model.limit_exponent(0.2, 0.25, DEGENERATED, 0.5) < 0


def test_limit_exponent_refuses_weights_that_cannot_tell_the_laws_apart():
    flat = (50.0 + 0j, 0j, 0j)                 # w proportional to x
    with pytest.raises(model.FitError):
        model.limit_exponent(0.25, 0.2, flat, 0.5)
    with pytest.raises(model.FitError):
        model.limit_exponent(0.25, -0.2, DEGENERATED, 0.5)
    with pytest.raises(model.FitError):
        model.limit_exponent(0.25, 0.2, DEGENERATED, 1.0)


def sign_entries(leak):
    entries = []
    for steer, share, gain in ((0b111, 1.0, 0.8 + 0.3j), (0b100, 0.5, 0.45 + 0.1j), (0b000, 0.0, leak)):
        entries.append({"steer": steer, "sign": 0, "share": share, "gain": gain})
        entries.append({"steer": steer, "sign": 1, "share": share, "gain": -gain if share else leak})
    return entries


def test_sign_check_leaves_out_a_cell_that_is_off():
    used = model.check_signs("i", sign_entries(3e-5 + 2e-5j))
    assert [entry["steer"] for entry in used] == [0b111, 0b100, 0b000]


def test_sign_check_fails_where_the_sign_does_not_turn_a_conducting_cell():
    entries = sign_entries(0)
    entries[3]["gain"] = 0.45 + 0.1j
    with pytest.raises(model.FitError):
        model.check_signs("i", entries)


def test_sign_check_needs_both_signs():
    with pytest.raises(model.FitError):
        model.check_signs("i", [entry for entry in sign_entries(0) if entry["sign"] == 0])
