# ==============================================================================
# test_model.py   model bench: results, block decks, compiled model, compression and agreement figures
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from pewter_steer import codes, measure, model, model_fit, simulate

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FILTER_TRUE = {"cpin": 12e-15, "cin": 0.75e-12, "rbias": 1.4e3, "lind": 520e-12, "rind": 8.0, "cwind": 4e-15,
               "rshunt": 900.0, "rbranch": 180.0, "cbranch": 95e-15, "cfollow": 18e-15, "gfollow": -0.6e-3}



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
# Compression figures
# ------------------------------------------------------------------------------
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
# Steer words of the core block and the model card
# ------------------------------------------------------------------------------
def test_core_block_runs_every_steer_word_and_signs_the_code_table_words():
    used = {codes.controls(code).steer for code in codes.CODES}
    assert set(model.SIGN_STEERS) == used
    assert {steer for steer, _ in model.CORE_STATES} == set(range(8))
    for steer in range(8):
        signs = [sign for word, sign in model.CORE_STATES if word == steer]
        assert signs == ([0, 1] if steer in used else [0]), steer
    # Each cell's conducting shares at the nominal groups outnumber the terms.
    groups = (0.175, 0.325, 0.5)
    shares = [sum(group for bit, group in enumerate(groups) if steer >> bit & 1) for steer, _ in model.CORE_STATES]
    for cell_shares in (shares, [1 - share for share in shares]):
        on = [share for share in cell_shares if share > model_fit.CONDUCTING_SHARE]
        assert model_fit.distinct_shares(on) > len(model_fit.WEIGHT_TERMS)


def test_card_carries_the_four_terms_of_each_cell():
    values = model.card_values(FILTER_TRUE, (0.18, 0.32, 0.5), TERMS, 0.1, 100.0, 20e-15, 0.5)
    for cell in "iq":
        for name, term in zip("abcd", TERMS[cell]):
            assert (values[f"{cell}{name}_re"], values[f"{cell}{name}_im"]) == (term.real, term.imag)
    card = model.model_card(values)
    assert "+ id_im      = " in card and "+ qd_re      = " in card
    # The model declares every parameter of the card.
    source = model.SOURCE.read_text()
    for name in values:
        assert f"parameter real {name} " in source, name
    with pytest.raises(model_fit.FitError):
        model.card_values(FILTER_TRUE, (0.18, 0.32, 0.5), {"i": TERMS["i"][:3], "q": TERMS["q"]}, 0.1, 100.0,
                          20e-15)


def test_model_keeps_the_names_other_benches_use():
    # compression.py names these through model
    assert model.FitError is model_fit.FitError
    for name in ("fit_blocks", "model_card", "compile_model", "run_model_compression", "input_p1db",
                 "open_amplitude", "tone_amplitude", "read_table", "column", "FREQUENCY", "TRIM", "LEVELS_DBM"):
        assert hasattr(model, name), name


# ------------------------------------------------------------------------------
# Compiled model against its own equations
# ------------------------------------------------------------------------------
# Laws whose d/x^2 turns the low-share weights by several degrees, as at
# slow_hot, so a slip in d shows in the states at shares 0.18 and 0.32.
TERMS = {"i": (15.5 + 30.6j, 16.9 + 30.6j, 7.8 + 12.9j, -2.1 + 0.8j),
         "q": (-15 - 31j, -17 - 30j, -8 - 13j, 2.5 - 1.2j)}
GROUPS = (0.18, 0.32, 0.5)


def share_of(steer, groups=GROUPS):
    return sum(group for bit, group in enumerate(groups) if steer >> bit & 1)


def law(terms, share):
    a, b, c, d = terms
    return 1 / (a / share + b + c * share + d / share ** 2)


def state_phases(terms, codes_used):
    response = model_fit.filter_response(FILTER_TRUE, [model.FREQUENCY])
    load = 2 / (1 / 100.0 + 1j * model.OMEGA * 70e-15)
    found = {}
    for code in codes_used:
        state = codes.controls(code)
        share = share_of(state.steer)
        out = 0j
        if share > 0:
            out += (1 - 2 * state.sign_i) * law(terms["i"], share) * response["i"][0]
        if share < 1:
            out += (1 - 2 * state.sign_q) * law(terms["q"], 1 - share) * response["q"][0]
        found[code] = measure.phase_deg(out * load, response["pins"][0])
    return found


def slipped(factor):
    return {cell: (*terms[:3], factor * terms[3]) for cell, terms in TERMS.items()}


def test_compiled_model_matches_its_equations(tmp_path):
    card = model.model_card(model.card_values(FILTER_TRUE, GROUPS, TERMS, 0.1, 100.0, 20e-15))
    osdi = model.compile_model(tmp_path)
    phases = model.run_model_states(tmp_path, osdi, card)

    checked = (0, 1, 2, 3, 4, 7, 9, 14)
    wanted = state_phases(TERMS, checked)
    for code in checked:
        assert measure.wrap_deg(phases[code] - wanted[code]) == pytest.approx(0.0, abs=0.05), code
    # A model whose d were doubled, turned or left out would miss by far more.
    for factor in (2.0, -1.0, 0.0):
        other = state_phases(slipped(factor), checked)
        assert max(abs(measure.wrap_deg(phases[code] - other[code])) for code in checked) > 1.0, factor


def limited_outputs(terms, plim, vlim, code, levels):
    """Output tone of a state by the model's equations: each cell limits at
    vlim (x w(1) / w(x))^plim at its bases."""
    response = model_fit.filter_response(FILTER_TRUE, [model.FREQUENCY])
    state = codes.controls(code)
    share = share_of(state.steer)
    outputs = []
    for level in levels:
        out = 0j
        for cell, cell_share, sign in (("i", share, state.sign_i), ("q", 1 - share, state.sign_q)):
            if cell_share > 0:
                full = law(terms[cell], 1.0)
                limit = vlim * (cell_share * abs(full) / abs(law(terms[cell], cell_share))) ** plim
                drive = response[cell][0] * model.open_amplitude(level)
                limited = limit * model_fit.tanh_fundamental(abs(drive) / limit)[0] / abs(drive)
                out += (1 - 2 * sign) * law(terms[cell], cell_share) * drive * limited
        outputs.append(abs(out))
    return outputs


@pytest.mark.parametrize("plim", [0.0, 0.8])
def test_compiled_model_compresses_at_its_limit_at_every_share(tmp_path, monkeypatch, plim):
    # A cell's input limit is vlim at full share and follows the share law
    # (x w(1) / w(x))^plim, so a state's compression
    # follows from the filter, the two weights and the limit alone.
    monkeypatch.setattr(model, "LEVELS_DBM", np.concatenate([[-50.0], np.arange(-30.0, 0.5, 1.0)]))
    vlim = 0.2
    card = model.model_card(model.card_values(FILTER_TRUE, GROUPS, TERMS, vlim, 100.0, 20e-15, plim))
    found = model.run_model_compression(tmp_path, model.compile_model(tmp_path), card)

    for code in (0, 2, 3, 4):
        wanted = model.input_p1db(model.LEVELS_DBM, limited_outputs(TERMS, plim, vlim, code, model.LEVELS_DBM))
        assert found[code] == pytest.approx(wanted, abs=0.1), code
