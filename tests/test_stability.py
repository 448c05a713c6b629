# ==============================================================================
# test_stability.py   mu factor and step ringing on known networks
# ==============================================================================
import numpy as np
import pytest

from pewter_steer import simulate, stability


def drives(s11, s21, s12, s22, size=4):
    """Port voltages that a two-port of these S-parameters gives under the
    bench's two drives of 1 V open-circuit."""
    ones = np.ones(size)
    return (ones * (1 + s11) / 2, ones * s21 / 2), (ones * s12 / 2, ones * (1 + s22) / 2)


# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------
def test_s_parameters_come_back():
    found = stability.s_parameters(*drives(0.2, 3.0, 0.01j, -0.5))
    assert found["s11"] == pytest.approx(np.full(4, 0.2))
    assert found["s21"] == pytest.approx(np.full(4, 3.0))
    assert found["s12"] == pytest.approx(np.full(4, 0.01j))
    assert found["s22"] == pytest.approx(np.full(4, -0.5))


def test_mu_of_a_matched_unilateral_amplifier():
    # mu = 1 / |S22| when S11 = 0 and S12 = 0
    mu = stability.mu_factor(stability.s_parameters(*drives(0.0, 4.0, 0.0, 0.5)))
    assert mu == pytest.approx(np.full(4, 2.0))


def test_mu_below_one_for_negative_input_resistance():
    mu = stability.mu_factor(stability.s_parameters(*drives(1.2, 1.0, 0.001, 0.3)))
    assert np.all(mu < 0)


def test_mu_with_feedback_against_hand_value():
    s = {"s11": np.array([0.5]), "s21": np.array([2.0]), "s12": np.array([0.1]), "s22": np.array([0.4])}
    delta = 0.5 * 0.4 - 0.1 * 2.0
    expected = (1 - 0.25) / (abs(0.4 - delta * 0.5) + 0.2)
    assert stability.mu_factor(s)[0] == pytest.approx(expected)
    assert expected == pytest.approx(1.25)


def test_unpaired_port_voltages_refused():
    (v1a, v2a), port_two = drives(0.1, 2.0, 0.0, 0.2)
    with pytest.raises(stability.StabilityError):
        stability.s_parameters((v1a[:3], v2a), port_two)
    with pytest.raises(stability.StabilityError):
        stability.s_parameters((v1a * np.nan, v2a), port_two)


def write_sweep(path, frequency, v1, v2):
    columns = [frequency]
    for value in (v1 / 2, -v1 / 2, v2 / 2, -v2 / 2):
        columns += [value.real, value.imag]
    names = ["frequency"] + [name for name in stability.PORT_VECTORS for _ in (0, 1)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_state_mu_from_files_picks_the_worst_frequency(tmp_path):
    frequency = np.geomspace(1e9, 300e9, 20)
    s22 = np.full(20, 0.5)
    s22[7] = 0.8                      # mu 1.25 at one frequency, 2 elsewhere
    write_sweep(tmp_path / "port1_state03.txt", frequency, np.full(20, 0.5 + 0j), np.full(20, 2.0 + 0j))
    write_sweep(tmp_path / "port2_state03.txt", frequency, np.zeros(20, complex), (1 + s22) / 2 + 0j)
    mu, at = stability.state_mu(tmp_path, 3)
    assert mu == pytest.approx(1.25)
    assert at == pytest.approx(frequency[7])


def test_sweep_short_of_the_band_refused(tmp_path):
    frequency = np.geomspace(1e9, 100e9, 20)
    write_sweep(tmp_path / "port1_state00.txt", frequency, np.full(20, 0.5 + 0j), np.full(20, 1.0 + 0j))
    with pytest.raises(stability.StabilityError):
        stability.read_ports(tmp_path / "port1_state00.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        stability.state_mu(tmp_path, 0)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "port1_state00.txt").write_text("frequency v(rfin_p)\n1e9 oops\n")
    with pytest.raises((simulate.SimulationError, ValueError)):
        stability.read_ports(tmp_path / "port1_state00.txt")


# ------------------------------------------------------------------------------
# Step ringing
# ------------------------------------------------------------------------------
TIME = np.arange(0, 1.2e-9, 0.5e-12)
STEP_AT = 0.1e-9
LATE = (0.5e-9, 1.0e-9)


def response(ring_amplitude, ring_decay=np.inf):
    after = np.clip(TIME - STEP_AT, 0, None)
    signal = np.exp(-after / 1.3e-9) + ring_amplitude * np.exp(-after / ring_decay) * np.sin(2 * np.pi * 60e9 * after)
    return 0.3 + np.where(TIME >= STEP_AT, signal, 0.0)


def test_smooth_decay_has_no_ringing():
    assert stability.ringing_ratio(TIME, response(0.0), STEP_AT, LATE) < 1e-3


def test_sustained_ring_against_hand_value():
    # excursion 1 + 0.5 at the first crest, 0.5 left in the late window
    ratio = stability.ringing_ratio(TIME, response(0.5), STEP_AT, LATE)
    assert ratio == pytest.approx(0.5 / 1.5, rel=0.05)


def test_decaying_ring_against_hand_value():
    ratio = stability.ringing_ratio(TIME, response(0.5, ring_decay=0.2e-9), STEP_AT, LATE)
    assert ratio == pytest.approx(0.5 * np.exp(-0.5e-9 / 0.2e-9) / 1.45, rel=0.1)
    assert ratio < stability.ringing_ratio(TIME, response(0.5), STEP_AT, LATE)


def test_flat_output_refused():
    with pytest.raises(stability.StabilityError):
        stability.ringing_ratio(TIME, np.full_like(TIME, 0.3), STEP_AT, LATE)


def test_record_too_short_refused():
    short = TIME < 0.8e-9
    with pytest.raises(stability.StabilityError):
        stability.ringing_ratio(TIME[short], response(0.1)[short], STEP_AT, LATE)


def test_deck_drives_each_port_in_every_state():
    text = stability.deck_text()
    for code in range(16):
        assert f"wrdata port1_state{code:02d}.txt" in text
        assert f"wrdata port2_state{code:02d}.txt" in text
    assert text.count("alter @v1p[acmag] = 0.5") == 16
    assert text.count("alter @v2p[acmag] = 0.5") == 16
