# ==============================================================================
# test_measure.py   phase, gain, match and timing measurements
# ==============================================================================
import math

import numpy as np
import pytest

from pewter_steer import measure


# ------------------------------------------------------------------------------
# State errors, Koh and Rebeiz equations (10) and (11)
# ------------------------------------------------------------------------------
def test_ideal_states_have_no_error():
    phases = 37.0 + np.arange(16) * 22.5
    assert measure.rms_phase_error(phases) == pytest.approx(0.0, abs=1e-9)


def test_one_state_off_by_four_degrees():
    phases = np.arange(16) * 22.5
    phases[5] += 4.0
    assert measure.rms_phase_error(phases) == pytest.approx(4.0 / math.sqrt(15))
    assert measure.state_phase_errors(phases)[5] == pytest.approx(4.0)


def test_phase_error_sign_follows_the_state():
    phases = np.arange(16) * 22.5
    phases[3] -= 2.0
    assert measure.state_phase_errors(phases)[3] == pytest.approx(-2.0)


def test_halved_steps_are_caught():
    phases = np.arange(16) * 11.25
    assert measure.rms_phase_error(phases) > 50


def test_phase_wraps_across_180():
    phases = (np.arange(16) * 22.5 + 170.0 + 180.0) % 360.0 - 180.0
    assert measure.rms_phase_error(phases) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_of_alternating_states():
    gains = np.array([1.0, -1.0] * 8)
    assert measure.rms_gain_error(gains) == pytest.approx(1.0)
    assert measure.average_gain(gains + 3.0) == pytest.approx(3.0)


def test_gain_error_ignores_a_common_offset():
    gains = np.arange(16) * 0.1
    assert measure.rms_gain_error(gains) == pytest.approx(measure.rms_gain_error(gains - 7.0))


@pytest.mark.parametrize("bad", [[0.0] * 15, [0.0] * 15 + [math.nan], []])
def test_wrong_state_lists_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.rms_phase_error(bad)
    with pytest.raises(measure.MeasureError):
        measure.rms_gain_error(bad)


# ------------------------------------------------------------------------------
# Gain, phase and S11
# ------------------------------------------------------------------------------
def test_gain_and_phase_of_a_known_ratio():
    assert measure.gain_db(2j, 1) == pytest.approx(20 * math.log10(2))
    assert measure.phase_deg(2j, 1) == pytest.approx(90.0)
    assert measure.phase_deg(-2j, 1) == pytest.approx(-90.0)


def test_zero_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0, 1)


def test_s11_of_a_matched_and_an_open_port():
    assert measure.s11_db(0.5, 1.0)[0] < -200
    assert measure.s11_db(1.0, 1.0)[0] == pytest.approx(0.0)
    # 50 ohm against a 100 ohm reference: |S11| = 1/3
    assert measure.s11_db(1 / 3, 1.0)[0] == pytest.approx(20 * math.log10(1 / 3))


def test_worst_s11_in_both_orders():
    pins = np.array([1 / 3, 0.5 + 0.05])
    assert measure.worst_s11_db(pins, np.ones(2)) == pytest.approx(20 * math.log10(1 / 3))
    assert measure.worst_s11_db(pins[::-1], np.ones(2)) == pytest.approx(20 * math.log10(1 / 3))


def test_s11_refuses_unpaired_data():
    with pytest.raises(measure.MeasureError):
        measure.s11_db([0.5, 0.5], [1.0])


def test_worst_in_both_orders():
    assert measure.worst([-12.0, -9.0]) == -9.0
    assert measure.worst([-9.0, -12.0]) == -9.0
    with pytest.raises(measure.MeasureError):
        measure.worst([-9.0, math.nan])


# ------------------------------------------------------------------------------
# Tone phase
# ------------------------------------------------------------------------------
def tone(phase_deg, frequency=24e9, periods=50, samples=20, offset=0.3):
    time = np.arange(periods * samples) / (frequency * samples)
    return time, 0.01 * np.cos(2 * math.pi * frequency * time + math.radians(phase_deg)) + offset


@pytest.mark.parametrize("phase", [-135.0, -10.0, 0.0, 33.0, 120.0])
def test_tone_phase_known_answer(phase):
    time, signal = tone(phase)
    found = measure.tone_phase_deg(time, signal, 24e9, time[100], time[-100])
    assert found == pytest.approx(phase, abs=1e-6)


def test_tone_phase_sees_a_delay_as_lag():
    time, signal = tone(0.0)
    delayed = np.interp(time - 10e-12, time, signal)
    found = measure.tone_phase_deg(time, delayed, 24e9, time[100], time[-100])
    assert found == pytest.approx(-360 * 24e9 * 10e-12, abs=0.5)


def test_tone_fit_amplitude_on_uneven_samples():
    time, _ = tone(0.0, samples=40)
    uneven = np.sort(np.random.default_rng(5).choice(time, time.size // 2, replace=False))
    signal = 0.02 * np.cos(2 * math.pi * 24e9 * uneven + math.radians(40.0)) + 0.3
    amplitude, phase = measure.tone_fit(uneven, signal, 24e9, uneven[50], uneven[-50])
    assert amplitude == pytest.approx(0.02, rel=1e-9)
    assert phase == pytest.approx(40.0, abs=1e-6)


def test_tone_phase_refuses_a_short_window():
    time, signal = tone(0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone_phase_deg(time, signal, 24e9, time[100], time[120])


def test_tone_phase_refuses_sparse_samples():
    time, signal = tone(0.0, samples=4)
    with pytest.raises(measure.MeasureError):
        measure.tone_phase_deg(time, signal, 24e9, time[10], time[-10])


# ------------------------------------------------------------------------------
# Settling and collector-emitter voltage
# ------------------------------------------------------------------------------
def step(rise_at, tau, final=1e-3, stop=200e-9):
    time = np.linspace(0, stop, 20001)
    signal = np.where(time < rise_at, 0.0, final * (1 - np.exp(-(time - rise_at) / tau)))
    return time, signal


def test_settling_of_a_first_order_step():
    time, signal = step(50e-9, 5e-9)
    found = measure.settling_time(time, signal, 50e-9, 0.02, (180e-9, 200e-9))
    assert found == pytest.approx(5e-9 * math.log(50), rel=0.01)


def test_settling_counts_from_the_given_start():
    time, signal = step(50e-9, 5e-9)
    early = measure.settling_time(time, signal, 40e-9, 0.02, (180e-9, 200e-9))
    assert early == pytest.approx(10e-9 + 5e-9 * math.log(50), rel=0.01)


def test_settling_of_an_overshoot():
    time = np.linspace(0, 200e-9, 20001)
    signal = np.where(time < 50e-9, 0.0, 1.0 + 1.0 * np.exp(-(time - 50e-9) / 10e-9))
    found = measure.settling_time(time, signal, 50e-9, 0.02, (180e-9, 200e-9))
    assert found == pytest.approx(10e-9 * math.log(50), rel=0.01)


def test_settling_to_zero_fails():
    time, signal = step(50e-9, 5e-9)
    falling = signal[-1] - signal
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, falling, 50e-9, 0.02, (180e-9, 200e-9))


def test_settling_that_never_ends_fails():
    time, signal = step(50e-9, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 50e-9, 0.02, (180e-9, 200e-9))


def test_vce_counts_only_conducting_devices():
    collector = [[2.5, 2.5], [1.4, 1.6]]
    emitter = [[0.0, 0.0], [0.1, 0.1]]
    current = [[1e-9, 1e-9], [1e-3, 2e-3]]
    assert measure.vce_max(collector, emitter, current) == pytest.approx(1.5)


def test_vce_worst_in_both_orders():
    current = [[1e-3], [1e-3]]
    assert measure.vce_max([[1.2], [1.4]], [[0.0], [0.0]], current) == pytest.approx(1.4)
    assert measure.vce_max([[1.4], [1.2]], [[0.0], [0.0]], current) == pytest.approx(1.4)


def test_vce_with_nothing_conducting_fails():
    with pytest.raises(measure.MeasureError):
        measure.vce_max([[1.0]], [[0.0]], [[0.0]])


def spike_train(period=10e-9, width=50e-12, base=-1e-6, peak=100e-6, periods=6):
    """A base current with one narrow spike a period, sampled densely only on
    the spikes, as a simulator steps."""
    edges = np.arange(periods) * period
    quiet = np.linspace(0, periods * period, 61)
    spikes = np.concatenate([edge + np.array([0.0, 0.5, 1.0]) * width for edge in edges])
    time = np.unique(np.concatenate([quiet, spikes, edges - 1e-15, edges + width + 1e-15]))
    time = time[(time >= 0) & (time <= periods * period)]
    signal = np.full_like(time, base)
    for edge in edges:
        signal[(time >= edge) & (time <= edge + width)] = peak
    return time, signal


def test_window_average_counts_narrow_spikes():
    time, signal = spike_train()
    expected = -1e-6 + (100e-6 + 1e-6) * 50e-12 / 10e-9
    assert measure.window_average(time, signal, 5e-9, 45e-9) == pytest.approx(expected, rel=0.02)
    grid = np.arange(0, 59e-9, 0.1e-9) + 0.07e-9
    assert np.mean(np.interp(grid, time, signal)) == pytest.approx(-1e-6, rel=0.05)


@pytest.mark.parametrize("level", [2.0, -3.0])
def test_window_average_of_a_constant_and_a_ramp(level):
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert measure.window_average(time, np.full(4, level), 0.5, 3.5) == pytest.approx(level)
    assert measure.window_average(time, time * level, 1.0, 3.0) == pytest.approx(2 * level)


def test_window_average_outside_or_garbled_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, np.append(time[:-1], np.nan), 0.1, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time[:-1], 0.1, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time[::-1], time, 0.1, 0.9)
