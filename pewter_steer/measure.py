# ==============================================================================
# measure.py   phase, gain, match and timing figures
# ==============================================================================
"""Figures of the phase shifter from simulated data. Every function refuses
data that cannot give an honest figure, by raising MeasureError."""

import math

import numpy as np

from .codes import STEP_DEG


class MeasureError(ValueError):
    pass


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what}: no data")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: data that is not a finite number")
    return array


def wrap_deg(angle):
    """Angle folded into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------
def state_phase_errors(phases_deg):
    """Error of each state n against code 0000 plus n steps, Koh and Rebeiz,
    Section IV.B, equation (10). Entry 0 is zero by definition."""
    phases = _finite(phases_deg, "state phases")
    if phases.size != 16:
        raise MeasureError(f"state phases: 16 states wanted, {phases.size} given")
    ideal = np.arange(16) * STEP_DEG
    return wrap_deg(phases - phases[0] - ideal)


def rms_phase_error(phases_deg):
    """RMS over n = 1 to 15 of the state phase errors."""
    errors = state_phase_errors(phases_deg)[1:]
    return float(math.sqrt(np.mean(errors ** 2)))


def rms_gain_error(gains_db):
    """RMS over all 16 states of the gain less the average gain in dB,
    Koh and Rebeiz, Section IV.B, equation (11)."""
    gains = _finite(gains_db, "state gains")
    if gains.size != 16:
        raise MeasureError(f"state gains: 16 states wanted, {gains.size} given")
    return float(math.sqrt(np.mean((gains - gains.mean()) ** 2)))


def average_gain(gains_db):
    gains = _finite(gains_db, "state gains")
    if gains.size != 16:
        raise MeasureError(f"state gains: 16 states wanted, {gains.size} given")
    return float(gains.mean())


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------
def gain_db(output, source):
    """Voltage gain in dB of one complex output against one complex input."""
    ratio = complex(output) / complex(source)
    if ratio == 0 or not np.isfinite(abs(ratio)):
        raise MeasureError("gain: output is zero or not finite")
    return 20.0 * math.log10(abs(ratio))


def phase_deg(output, source):
    ratio = complex(output) / complex(source)
    if ratio == 0 or not np.isfinite(abs(ratio)):
        raise MeasureError("phase: output is zero or not finite")
    return math.degrees(math.atan2(ratio.imag, ratio.real))


def s11_db(pins, open_source):
    """Input reflection from the pin voltage and the open-circuit voltage of a
    source whose impedance is the reference: S11 = 2 V_pins / V_open - 1."""
    pins = np.atleast_1d(np.asarray(pins, dtype=complex))
    source = np.atleast_1d(np.asarray(open_source, dtype=complex))
    if pins.size == 0 or pins.shape != source.shape:
        raise MeasureError("s11: pin and source voltages do not pair up")
    if np.any(source == 0) or not np.all(np.isfinite(pins)):
        raise MeasureError("s11: source of zero or data that is not finite")
    reflection = np.abs(2.0 * pins / source - 1.0)
    return 20.0 * np.log10(np.maximum(reflection, 1e-12))


def worst_s11_db(pins, open_source):
    return float(np.max(s11_db(pins, open_source)))


def worst(values):
    """The largest of several figures, each a number."""
    array = _finite(values, "figures")
    return float(np.max(array))


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------
def tone_phase_deg(time, signal, frequency, start, stop):
    """Phase of a tone in a window of the transient (see tone_fit)."""
    return tone_fit(time, signal, frequency, start, stop)[1]


def tone_fit(time, signal, frequency, start, stop):
    """Amplitude and phase in degrees of a tone in a window of the transient,
    by a least-squares fit of a cosine, a sine and an offset. The window must
    hold at least two whole periods and be sampled at least 8 times a period."""
    time = _finite(time, "tone time")
    signal = _finite(signal, "tone signal")
    if time.shape != signal.shape:
        raise MeasureError("tone: time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tone: time does not rise")
    period = 1.0 / frequency
    inside = (time >= start) & (time <= stop)
    if stop - start < 2 * period or time[0] > start or time[-1] < stop:
        raise MeasureError("tone: window shorter than two periods or outside the data")
    if np.count_nonzero(inside) < 8 * (stop - start) / period:
        raise MeasureError("tone: fewer than 8 samples a period in the window")
    t, v = time[inside], signal[inside]
    omega = 2.0 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, v, rcond=None)
    if math.hypot(a, b) == 0:
        raise MeasureError("tone: no tone in the window")
    # a cos(wt) + b sin(wt) = A cos(wt + phi), with A = hypot(a, b) and phi = atan2(-b, a)
    return math.hypot(a, b), math.degrees(math.atan2(-b, a))


def settling_time(time, signal, start, tolerance, final_window):
    """Time from start until the signal enters and stays within the relative
    tolerance of its final value, the mean over the final window."""
    time = _finite(time, "settling time")
    signal = _finite(signal, "settling signal")
    if time.shape != signal.shape:
        raise MeasureError("settling: time and signal differ in length")
    first, last = final_window
    window = (time >= first) & (time <= last)
    if not np.any(window) or start < time[0] or last > time[-1] or first <= start:
        raise MeasureError("settling: final window empty, outside the data or before the start")
    final = float(np.mean(signal[window]))
    scale = float(np.max(np.abs(signal)))
    if scale == 0 or abs(final) < 1e-3 * scale:
        raise MeasureError("settling: the final value is zero, so no tolerance around it can be met")
    after = time >= start
    outside = after & (np.abs(signal - final) > tolerance * abs(final)) & (time < first)
    if not np.any(outside):
        return 0.0
    last_out = np.nonzero(outside)[0][-1]
    if last_out + 1 >= time.size or time[last_out + 1] >= first:
        raise MeasureError("settling: the signal does not settle before the final window")
    return float(time[last_out + 1] - start)


def window_average(time, signal, start, stop):
    """Mean of a signal over a window by the trapezoidal rule on the
    simulator's own time points, with the ends interpolated. A plain mean of
    evenly spaced samples misses current spikes narrower than the spacing."""
    time = _finite(time, "average time")
    signal = _finite(signal, "average signal")
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("average: time and signal differ in shape")
    if np.any(np.diff(time) < 0):
        raise MeasureError("average: time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average: window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def vce_max(collector, emitter, current, threshold=10e-6):
    """Highest collector-emitter voltage of devices whose collector current
    exceeds the threshold at the same moment. Arrays are device by sample."""
    collector = _finite(collector, "collector voltage")
    emitter = _finite(emitter, "emitter voltage")
    current = _finite(current, "collector current")
    if not collector.shape == emitter.shape == current.shape:
        raise MeasureError("vce: voltages and currents differ in shape")
    active = current > threshold
    if not np.any(active):
        raise MeasureError("vce: no device conducts, so no active voltage exists")
    return float(np.max((collector - emitter)[active]))


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------
MOS_PAIRS = {
    "gate-source":  ("gate", "source"),
    "gate-drain":   ("gate", "drain"),
    "drain-source": ("drain", "source"),
    "gate-bulk":    ("gate", "bulk"),
}
RESISTOR_PAIRS = {
    "end-end":   ("first", "second"),
    "first-body":  ("first", "body"),
    "second-body": ("second", "body"),
}


def pair_voltages(terminals, pairs):
    """Largest magnitude of each terminal-pair voltage of each device over
    its samples, as {pair: array over devices}. Each terminal is an array of
    device by sample."""
    names = {name for pair in pairs.values() for name in pair}
    missing = names - set(terminals)
    if missing:
        raise MeasureError(f"terminal voltages: no {', '.join(sorted(missing))}")
    arrays = {name: _finite(np.atleast_2d(terminals[name]), f"{name} voltage") for name in names}
    shapes = {array.shape for array in arrays.values()}
    if len(shapes) != 1:
        raise MeasureError("terminal voltages differ in shape")
    return {label: np.max(np.abs(arrays[a] - arrays[b]), axis=1) for label, (a, b) in pairs.items()}


def worst_stress(voltages, ratings):
    """The largest terminal-pair voltage against its device's rating, as
    (ratio, device index, pair). Ties go to the first device and pair."""
    ratings = _finite(ratings, "ratings")
    if np.any(ratings <= 0):
        raise MeasureError("ratings: a rating of zero or less")
    if not voltages:
        raise MeasureError("stress: no terminal pairs")
    best = None
    for pair, volts in voltages.items():
        volts = _finite(volts, f"{pair} voltage")
        if volts.shape != ratings.shape:
            raise MeasureError(f"stress: {volts.size} {pair} voltages for {ratings.size} ratings")
        ratio = volts / ratings
        device = int(np.argmax(ratio))
        if best is None or ratio[device] > best[0]:
            best = (float(ratio[device]), device, pair)
    return best
