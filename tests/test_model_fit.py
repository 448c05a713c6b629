# ==============================================================================
# test_model_fit.py   fits of the model's parameters: filter, output, weights, compression
# ==============================================================================
import math

import numpy as np
import pytest

from pewter_steer import model, model_fit

# A filter some 10 to 25 % away from the fit's start in each element
FILTER_TRUE = {"cpin": 12e-15, "cin": 0.75e-12, "rbias": 1.4e3, "lind": 685e-12, "rind": 10.0, "cwind": 3e-15,
               "rshunt": 394.0, "rbranch": 216.0, "cbranch": 135e-15, "cfollow": 18e-15, "gfollow": -0.6e-3}


def synthetic_filter(values):
    frequencies = np.linspace(*model.FILTER_SWEEP)
    return {"frequency": frequencies, **model_fit.filter_response(values, frequencies)}


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------
def test_filter_fit_recovers_the_elements():
    values, worst = model_fit.fit_filter(synthetic_filter(FILTER_TRUE))
    assert worst < 1e-3
    for name in ("lind", "rbranch", "cbranch", "cin"):
        assert values[name] == pytest.approx(FILTER_TRUE[name], rel=0.03), name
    assert values["gfollow"] == pytest.approx(FILTER_TRUE["gfollow"], rel=0.1)


def test_filter_fit_keeps_a_positive_follower_conductance_positive():
    positive = FILTER_TRUE | {"gfollow": 0.4e-3}
    values, _ = model_fit.fit_filter(synthetic_filter(positive))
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
    response = model_fit.filter_response(ideal, [24e9])
    pins = response["pins"][0]
    assert response["i"][0] / pins == pytest.approx(1 - 2j * omega * lind / branch, rel=1e-3)
    assert response["q"][0] / pins == pytest.approx(1 - 2 * (1j * omega * lind + rbranch) / branch, rel=1e-3)
    assert pins == pytest.approx(branch / 2 / (branch / 2 + 100), rel=1e-3)


def test_filter_fit_refuses_short_or_broken_data():
    response = synthetic_filter(FILTER_TRUE)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_filter({name: value[:4] for name, value in response.items()})
    broken = dict(response)
    broken["q"] = response["q"].copy()
    broken["q"][3] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit_filter(broken)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_filter({"frequency": response["frequency"], "pins": response["pins"]})


def test_filter_fit_refuses_a_response_no_network_gives():
    response = synthetic_filter(FILTER_TRUE)
    response["q"] = response["q"] * np.exp(1j * np.linspace(0, 0.5, response["q"].size))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_filter(response)


# ------------------------------------------------------------------------------
# Output pole
# ------------------------------------------------------------------------------
def test_output_fit_recovers_load_and_capacitance():
    frequencies = np.linspace(*model.OUTPUT_SWEEP)
    impedance = 1 / (1 / 210.0 + 2j * math.pi * frequencies * 40e-15)
    conductance, capacitance = model_fit.fit_output(frequencies, impedance)
    assert 1 / conductance == pytest.approx(210.0, rel=1e-6)
    assert capacitance == pytest.approx(40e-15, rel=1e-6)
    rload, cout = model_fit.output_elements(conductance, capacitance)
    assert rload == pytest.approx(105.0)
    assert cout == pytest.approx(30e-15)


def test_output_fit_refuses_an_inductive_output():
    frequencies = np.linspace(*model.OUTPUT_SWEEP)
    impedance = 200.0 + 2j * math.pi * frequencies * 1e-9
    with pytest.raises(model_fit.FitError):
        model_fit.fit_output(frequencies, impedance)


def test_output_capacitance_below_the_bench_load_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.output_elements(1 / 200.0, 20e-15)


# ------------------------------------------------------------------------------
# Cell weights
# ------------------------------------------------------------------------------
# Shares of the eight steer words with groups 0.18, 0.32 and 0.5: words 011
# and 100 give the same share, so seven conducting shares are six distinct.
SHARES = np.array([1.0, 0.82, 0.68, 0.5, 0.5, 0.32, 0.18, 0.0])
# The I cell's law at slow_hot on the extracted core, in ohms (model bench).
# At share 0.18 its d/x^2 is -65 + 25j against 1/w = 153 + 290j.
SLOW_HOT = (15.5 + 30.6j, 16.9 + 30.6j, 7.8 + 12.9j, -2.1 + 0.8j)


def law_weights(terms, shares):
    """Weights of the law, written out here rather than taken from the
    module, and no gain where the cell carries no tail."""
    a, b, c, d = terms
    return np.array([1 / (a / x + b + c * x + d / x ** 2) if x > 0 else 0j for x in shares])


def miss(terms, shares, weights):
    """Worst relative miss of a law at the conducting shares."""
    on = np.asarray(shares) > model_fit.CONDUCTING_SHARE
    return float(np.max(np.abs(law_weights(terms, np.asarray(shares)[on]) / np.asarray(weights)[on] - 1)))


@pytest.mark.parametrize("terms", [SLOW_HOT, (8 + 20j, 28 + 28j, -2 + 8j, 0.5 - 0.3j)])
def test_weight_law_is_recovered(terms):
    found, worst = model_fit.fit_weight(SHARES, law_weights(terms, SHARES))
    assert worst < 1e-9
    for got, wanted in zip(found, terms):
        assert got == pytest.approx(wanted, rel=1e-6, abs=1e-9)


def test_module_weight_follows_the_law():
    for share in SHARES[SHARES > 0]:
        assert model_fit.weight(SLOW_HOT, share) == pytest.approx(law_weights(SLOW_HOT, [share])[0], rel=1e-12)


@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_a_slip_in_d_is_caught(factor):
    # The fourth term matters at the low shares: a law whose d were doubled
    # or turned would miss the weights by several times the tolerance, and
    # the fit gives back d itself.
    weights = law_weights(SLOW_HOT, SHARES)
    found, _ = model_fit.fit_weight(SHARES, weights)
    slipped = (*found[:3], factor * found[3])
    assert miss(slipped, SHARES, weights) > 5 * model_fit.WEIGHT_TOLERANCE
    assert abs(found[3] - factor * SLOW_HOT[3]) > 0.5 * abs(SLOW_HOT[3])
    for share in (0.18, 0.32):
        assert abs(model_fit.weight(slipped, share) / model_fit.weight(found, share) - 1) > model_fit.WEIGHT_TOLERANCE


def test_three_terms_miss_the_slow_hot_weights():
    # The former law a/x + b + c x misses these weights by more than the
    # tolerance whatever its terms: with d = 0 the fit of the remaining
    # terms leaves about 2 %, as the bench found at slow_hot.
    weights = law_weights(SLOW_HOT, SHARES)
    on = SHARES > 0
    basis = model_fit.weight_basis(SHARES[on])[:, :3]
    terms, *_ = np.linalg.lstsq(basis * weights[on, None], np.ones(np.count_nonzero(on)), rcond=None)
    assert miss((*terms, 0j), SHARES, weights) > model_fit.WEIGHT_TOLERANCE


def test_negated_weights_give_a_negated_law():
    found, _ = model_fit.fit_weight(SHARES, -law_weights(SLOW_HOT, SHARES))
    assert model_fit.weight(found, 0.5) == pytest.approx(-model_fit.weight(SLOW_HOT, 0.5), rel=1e-6)


def test_weight_of_a_plain_degenerated_pair():
    # g(x) = x / (2 V_T / I_T + R x) with 2 V_T / I_T = 10 ohm and R = 20 ohm
    on = SHARES > 0
    found, _ = model_fit.fit_weight(SHARES[on], SHARES[on] / (10 + 20 * SHARES[on]))
    assert model_fit.weight(found, 1.0) == pytest.approx(1 / 30, rel=1e-6)
    assert model_fit.weight(found, 0.2) == pytest.approx(0.2 / 14, rel=1e-6)
    assert abs(found[3]) < 1e-6


def test_weight_fit_refuses_a_weight_off_its_law():
    weights = law_weights(SLOW_HOT, SHARES)
    weights[1] *= 1.05
    with pytest.raises(model_fit.FitError, match="misses a weight"):
        model_fit.fit_weight(SHARES, weights)


def test_weight_fit_needs_more_conducting_shares_than_terms():
    # The code table alone gives each cell four conducting shares, through
    # which a law of four terms passes exactly whatever the weights.
    table = np.array([1.0, 0.82, 0.5, 0.18, 0.0])
    weights = law_weights(SLOW_HOT, table)
    weights[1] *= 1.2
    with pytest.raises(model_fit.FitError, match="more shares than terms"):
        model_fit.fit_weight(table, weights)
    # Five shares, two of them within the resolution, are four distinct ones.
    close = np.array([1.0, 0.82, 0.5, 0.505, 0.18])
    with pytest.raises(model_fit.FitError, match="4 distinct"):
        model_fit.fit_weight(close, law_weights(SLOW_HOT, close))
    # Shares below the conducting share do not count.
    low = np.array([1.0, 0.82, 0.5, 0.18, 0.04, 0.02])
    with pytest.raises(model_fit.FitError, match="4 distinct"):
        model_fit.fit_weight(low, law_weights(SLOW_HOT, low))
    five = np.array([1.0, 0.82, 0.5, 0.32, 0.18])
    found, _ = model_fit.fit_weight(five, law_weights(SLOW_HOT, five))
    assert found[3] == pytest.approx(SLOW_HOT[3], rel=1e-6)


def test_distinct_shares():
    assert model_fit.distinct_shares([]) == 0
    assert model_fit.distinct_shares([0.5]) == 1
    assert model_fit.distinct_shares([0.5, 0.505, 1.0, 0.18]) == 3


@pytest.mark.parametrize("shares, weights", [
    ([], []),
    (None, None),
    ([1.0, 0.82, 0.68, 0.5, 0.32], [0.03, 0.02, 0.02, 0.01]),
    ([1.0, 0.82, 0.68, 0.5, np.nan, 0.18], [0.03, 0.03, 0.02, 0.02, 0.01, 0.01]),
    ([1.0, 0.82, 0.68, 0.5, 0.32, 0.18], [0.03, 0.03, np.nan, 0.02, 0.01, 0.01]),
    ([1.0, 0.82, 0.68, 0.5, 0.32, 0.18], [0.03, 0.03, 0.02, complex(np.inf, 0), 0.01, 0.01]),
    ([1.0, 0.82, 0.68, 0.5, 0.32, 0.18], [0.03, 0.03, 0.02, 0.0, 0.01, 0.01]),
    ([[1.0, 0.82, 0.68], [0.5, 0.32, 0.18]], [[0.03, 0.03, 0.02], [0.02, 0.01, 0.01]]),
])
def test_weight_fit_refuses_missing_or_broken_input(shares, weights):
    with pytest.raises(model_fit.FitError):
        model_fit.fit_weight(shares, weights)


def test_group_shares_from_the_steer_words():
    entries = [{"steer": steer, "sign": 0, "share": share}
               for steer, share in ((0b111, 1.0), (0b110, 0.82), (0b100, 0.5), (0b001, 0.18), (0b000, 0.0))]
    assert model_fit.group_shares(entries) == pytest.approx((0.18, 0.32, 0.5))
    with pytest.raises(model_fit.FitError):
        model_fit.group_shares(entries[:2])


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
    found = model_fit.tanh_fundamental([1e-3, 0.7127, 200.0])
    assert found[0] == pytest.approx(1e-3, rel=1e-5)
    assert 20 * math.log10(found[1] / 0.7127) == pytest.approx(-1.0, abs=0.01)
    assert found[2] == pytest.approx(4 / math.pi, rel=1e-3)


def test_compression_of_a_linear_stage_is_zero():
    drives = np.array(model.TONE_DRIVES_V)
    assert model_fit.compression_db(drives, 3 * drives) == pytest.approx(np.zeros(drives.size), abs=1e-12)


def test_limit_fit_recovers_a_tanh_limiter():
    curve = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.19)
    level, worst = model_fit.fit_limit([curve])
    assert level == pytest.approx(0.19, rel=2e-3)
    assert worst < 0.02


def test_limit_fit_ignores_the_gain_of_each_curve():
    full = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.19)
    half = limiter_curve(model.TONE_DRIVES_V, 1.7, 0.19)
    level, _ = model_fit.fit_limit([full, half])
    assert level == pytest.approx(0.19, rel=2e-3)


def test_limit_fit_of_two_limits_lies_between_in_either_order():
    low = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.17)
    high = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.21)
    first, _ = model_fit.fit_limit([low, high])
    second, _ = model_fit.fit_limit([high, low])
    assert first == pytest.approx(second, rel=1e-3)
    assert 0.175 < first < 0.205


def test_limit_fit_needs_one_decibel_of_compression():
    drives = np.array(model.TONE_DRIVES_V)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_limit([limiter_curve(drives, 2.2, 2.0)])


def test_limit_fit_refuses_a_curve_no_tanh_follows():
    # Gain expansion by 2 dB before a hard limit
    drives = np.array(model.TONE_DRIVES_V)
    outputs = np.minimum(drives * 10 ** (np.clip(drives / 0.1, 0, 1) * 2 / 20), 0.2)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_limit([(drives, outputs)])


def test_limit_fit_refuses_missing_or_garbled_curves():
    drives, outputs = limiter_curve(model.TONE_DRIVES_V, 2.2, 0.19)
    broken = outputs.copy()
    broken[3] = np.nan
    for curve in ((drives, broken), (drives[:3], outputs[:3]), (drives[::-1], outputs[::-1]),
                  (drives, -outputs), ([], [])):
        with pytest.raises(model_fit.FitError):
            model_fit.fit_limit([curve])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_limit([])


# ------------------------------------------------------------------------------
# Share law of the input limit
# ------------------------------------------------------------------------------
DEGENERATED = (10.0 + 0j, 40.0 + 0j, 0j, 0j)      # 1/w = 10/x + 40


@pytest.mark.parametrize("exponent", [0.0, 0.6, 1.0])
def test_limit_exponent_recovered(exponent):
    # 1/w(1) = 50 and 1/w(0.5) = 60, so x w(1) / w(x) = 0.6 at x = 0.5
    ratio = 0.6
    found = model_fit.limit_exponent(0.25, 0.25 * ratio ** exponent, DEGENERATED, 0.5)
    assert found == pytest.approx(exponent, abs=1e-9)


def test_limit_exponent_sign_follows_the_order_of_the_limits():
    assert model_fit.limit_exponent(0.25, 0.2, DEGENERATED, 0.5) > 0
    assert model_fit.limit_exponent(0.2, 0.25, DEGENERATED, 0.5) < 0


def test_limit_exponent_refuses_weights_that_cannot_tell_the_laws_apart():
    flat = (50.0 + 0j, 0j, 0j, 0j)             # w proportional to x
    with pytest.raises(model_fit.FitError):
        model_fit.limit_exponent(0.25, 0.2, flat, 0.5)
    with pytest.raises(model_fit.FitError):
        model_fit.limit_exponent(0.25, -0.2, DEGENERATED, 0.5)
    with pytest.raises(model_fit.FitError):
        model_fit.limit_exponent(0.25, 0.2, DEGENERATED, 1.0)


# ------------------------------------------------------------------------------
# Sign check
# ------------------------------------------------------------------------------
SIGNED = (0b111, 0b100, 0b000)


def sign_entries(leak):
    entries = []
    for steer, share, gain in ((0b111, 1.0, 0.8 + 0.3j), (0b100, 0.5, 0.45 + 0.1j), (0b000, 0.0, leak)):
        entries.append({"steer": steer, "sign": 0, "share": share, "gain": gain})
        entries.append({"steer": steer, "sign": 1, "share": share, "gain": -gain if share else leak})
    return entries


def test_sign_check_leaves_out_a_cell_that_is_off():
    used = model_fit.check_signs("i", sign_entries(3e-5 + 2e-5j), SIGNED)
    assert [entry["steer"] for entry in used] == [0b111, 0b100, 0b000]


def test_sign_check_passes_the_unsigned_words_to_the_weight_fit():
    entries = sign_entries(0) + [{"steer": 0b010, "sign": 0, "share": 0.32, "gain": 0.3 + 0.1j}]
    used = model_fit.check_signs("i", entries, SIGNED)
    assert [entry["steer"] for entry in used] == [0b111, 0b100, 0b000, 0b010]


def test_sign_check_fails_where_the_sign_does_not_turn_a_conducting_cell():
    entries = sign_entries(0)
    entries[3]["gain"] = 0.45 + 0.1j
    with pytest.raises(model_fit.FitError, match="steer 100"):
        model_fit.check_signs("i", entries, SIGNED)


def test_sign_check_needs_both_signs_of_the_signed_words():
    entries = sign_entries(0)
    with pytest.raises(model_fit.FitError):
        model_fit.check_signs("i", [entry for entry in entries if entry["sign"] == 0], SIGNED)
    with pytest.raises(model_fit.FitError):
        model_fit.check_signs("i", [entry for entry in entries if entry != entries[3]], SIGNED)
    with pytest.raises(model_fit.FitError):
        model_fit.check_signs("i", entries, (*SIGNED, 0b010))
    with pytest.raises(model_fit.FitError):
        model_fit.check_signs("i", entries + [entries[0]], SIGNED)
    with pytest.raises(model_fit.FitError):
        model_fit.check_signs("i", entries, ())
