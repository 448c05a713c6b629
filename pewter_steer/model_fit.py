# ==============================================================================
# model_fit.py   fits of the model's parameters to block simulations
# ==============================================================================
"""The filter, output, weight and compression fits of the model bench. Each
takes numbers the block simulations gave and returns the model's parameters,
or raises FitError where the model's law does not follow them."""

import math

import numpy as np


class FitError(ValueError):
    pass


# ==============================================================================
# Filter fit
# ==============================================================================
FILTER_NAMES = ("cpin", "cin", "rbias", "lind", "rind", "cwind", "rshunt", "rbranch", "cbranch", "cfollow",
                "gfollow")
FILTER_START = {"cpin": 15e-15, "cin": 0.6e-12, "rbias": 2e3, "lind": 790e-12, "rind": 8.0, "cwind": 2e-15,
                "rshunt": 350.0, "rbranch": 180.0, "cbranch": 170e-15, "cfollow": 10e-15, "gfollow": 0.0}
FILTER_ITERATIONS = 300
FILTER_TOLERANCE = 0.02

# The follower conductance acts above this corner only. A follower with a
# capacitive emitter load has a negative input conductance at RF, which the
# fit finds, and left flat down to DC it would make the model unstable.
FOLLOW_CORNER = 2e9


def filter_response(values, frequencies):
    """Differential pin, I and Q voltages of the model's filter network,
    driven by 1 V differential behind 100 ohm."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    found = {"pins": [], "i": [], "q": []}
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        high_pass = s / (s + 2 * math.pi * FOLLOW_CORNER)
        matrix = np.zeros((8, 8), dtype=complex)

        def stamp(a, b, admittance):
            matrix[a, a] += admittance
            if b is not None:
                matrix[b, b] += admittance
                matrix[a, b] -= admittance
                matrix[b, a] -= admittance

        # rfin_p rfin_n ap an ip in qp qn
        follower = values["gfollow"] * high_pass + s * values["cfollow"]
        for pin, a, i, q in ((0, 2, 4, 6), (1, 3, 5, 7)):
            stamp(pin, None, 1 / 50 + s * values["cpin"])
            stamp(pin, a, s * values["cin"])
            stamp(a, None, 1 / values["rbias"])
            stamp(a, i, 1 / (values["rind"] + s * values["lind"]) + s * values["cwind"] + 1 / values["rshunt"])
            stamp(i, q, 1 / values["rbranch"])
            stamp(i, None, follower)
            stamp(q, None, follower)
        stamp(6, 3, s * values["cbranch"])
        stamp(7, 2, s * values["cbranch"])
        source = np.zeros(8, dtype=complex)
        source[0], source[1] = 0.5 / 50, -0.5 / 50
        volts = np.linalg.solve(matrix, source)
        found["pins"].append(volts[0] - volts[1])
        found["i"].append(volts[4] - volts[5])
        found["q"].append(volts[6] - volts[7])
    return {name: np.array(value) for name, value in found.items()}


def _values(point):
    """Fit variables to element values: logarithms of the positive elements,
    then the signed follower conductance in millisiemens."""
    values = dict(zip(FILTER_NAMES[:-1], np.exp(point[:-1])))
    values["gfollow"] = point[-1] * 1e-3
    return values


def _point(values):
    return np.append(np.log([values[name] for name in FILTER_NAMES[:-1]]), values["gfollow"] * 1e3)


def _log_ratio(model, measured):
    ratio = np.concatenate([model[name] / measured[name] for name in ("pins", "i", "q")])
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def levenberg(residual, start, iterations):
    """Least squares by Levenberg-Marquardt with a forward-difference
    Jacobian, at most the given count of steps."""
    point = np.asarray(start, dtype=float)
    errors = residual(point)
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, point.size))
        for index in range(point.size):
            moved = point.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - errors) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = point + step
        trial_errors = residual(trial)
        trial_cost = float(trial_errors @ trial_errors)
        if np.isfinite(trial_cost) and trial_cost < cost:
            gain = cost - trial_cost
            point, errors, cost = trial, trial_errors, trial_cost
            damping = max(damping / 3, 1e-9)
            if gain < 1e-12 * max(cost, 1e-30):
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    return point, cost


def fit_filter(response, start=None):
    """Element values of the filter network from its simulated response.
    Fails when the fit leaves more than 2 % or about 1 degree anywhere."""
    frequencies = np.asarray(response.get("frequency", []), dtype=float)
    for name in ("pins", "i", "q"):
        data = np.asarray(response.get(name, []), dtype=complex)
        if data.size != frequencies.size or data.size < len(FILTER_NAMES) or not np.all(np.isfinite(data)) \
                or np.any(data == 0):
            raise FitError(f"filter fit: response {name} is missing, short or not finite")
    start = start or FILTER_START
    measured = {name: np.asarray(response[name], dtype=complex) for name in ("pins", "i", "q")}

    def residual(point):
        with np.errstate(all="ignore"):
            return _log_ratio(filter_response(_values(point), frequencies), measured)

    point, _ = levenberg(residual, _point(start), FILTER_ITERATIONS)
    worst = float(np.max(np.abs(residual(point))))
    if not np.isfinite(worst) or worst > FILTER_TOLERANCE:
        raise FitError(f"filter fit: worst residual {worst:.4f} exceeds {FILTER_TOLERANCE}")
    values = {name: float(value) for name, value in _values(point).items()}
    if not all(np.isfinite(value) and 0 < value < 1e9 for name, value in values.items() if name != "gfollow"):
        raise FitError(f"filter fit: element values run away: {values}")
    return values, worst


# ==============================================================================
# Output, weight and compression fits
# ==============================================================================
BENCH_LOAD = 50e-15
OUTPUT_TOLERANCE = 0.05
# Below this share a cell is taken as off. Its output is then the coupling of
# the drawn wiring, about 90 dB down, which the sign does not turn, and the
# weight fit leaves such shares out.
CONDUCTING_SHARE = 0.05
WEIGHT_TOLERANCE = 0.01


def fit_output(frequencies, impedance):
    """Differential output conductance and capacitance, Y = G + j w C."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.size < 3 or impedance.shape != frequencies.shape or not np.all(np.isfinite(impedance)) \
            or np.any(impedance == 0):
        raise FitError("output fit: impedance missing, short or not finite")
    admittance = 1 / impedance
    omega = 2 * math.pi * frequencies
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega ** 2))
    if not conductance > 0 or not capacitance > 0:
        raise FitError(f"output fit: G {conductance:g} S and C {capacitance:g} F are not both positive")
    fitted = 1 / (conductance + 1j * omega * capacitance)
    worst = float(np.max(np.abs(fitted / impedance - 1)))
    if worst > OUTPUT_TOLERANCE:
        raise FitError(f"output fit: an RC leaves {worst:.3f} of the impedance unexplained")
    return conductance, capacitance


def output_elements(conductance, capacitance, bench_load=BENCH_LOAD):
    """Per-side load resistance and capacitance, the bench's own load taken out."""
    rload = 1 / (2 * conductance)
    cout = 2 * capacitance - bench_load
    if cout < 0:
        raise FitError(f"output fit: {capacitance:g} F differential is less than the bench load")
    return rload, cout


# The cell law 1/w(x) = a/x + b + c x + d/x^2, x the cell's tail share. a/x
# is the emitter resistance, which falls as the tail current rises, b the
# degeneration, and c x the loss of gain towards full current. d/x^2 is the
# charging of the emitter node's capacitance (the drawn wiring's among it)
# through that emitter resistance: it turns the weight's phase at low share,
# by 17 deg between full share and 0.18 share at slow_hot.
WEIGHT_TERMS = "abcd"
# Shares closer than this count as one in the test of more shares than terms;
# steer words 011 and 100 both give about half the tail.
SHARE_RESOLUTION = 0.01


def weight_basis(shares):
    """Columns 1/x, 1, x and 1/x^2 of the law, one row a share."""
    x = np.asarray(shares, dtype=float)
    return np.column_stack([1 / x, np.ones_like(x), x, 1 / x ** 2]).astype(complex)


def distinct_shares(shares, resolution=SHARE_RESOLUTION):
    """Count of shares that lie more than the resolution apart."""
    ordered = np.sort(np.asarray(shares, dtype=float))
    return int(ordered.size and 1 + np.count_nonzero(np.diff(ordered) > resolution))


def fit_weight(shares, weights):
    """The law 1/w(x) = a/x + b + c x + d/x^2 through a cell's complex
    weights, by linear least squares on the relative miss: each share's row
    is scaled by its weight, so a low share, whose 1/w is large, counts no
    more than a full one. The fit needs more distinct conducting shares than
    the law has terms, or it would pass through any four weights. Returns
    the terms (a, b, c, d) as complex numbers and the worst relative miss."""
    shares = np.asarray(shares, dtype=float)
    weights = np.asarray(weights, dtype=complex)
    if shares.ndim != 1 or shares.shape != weights.shape or not np.all(np.isfinite(shares)) \
            or not np.all(np.isfinite(weights)):
        raise FitError("weight fit: shares and weights are missing, do not pair up or are not finite")
    used = shares > CONDUCTING_SHARE
    if np.any(weights[used] == 0):
        raise FitError("weight fit: a conducting share has no gain")
    found = distinct_shares(shares[used])
    if found <= len(WEIGHT_TERMS):
        raise FitError(f"weight fit: {found} distinct conducting shares for a law of {len(WEIGHT_TERMS)} terms; "
                       "more shares than terms are wanted")
    x, w = shares[used], weights[used]
    basis = weight_basis(x)
    terms, *_ = np.linalg.lstsq(basis * w[:, None], np.ones_like(w), rcond=None)
    worst = float(np.max(np.abs(1 / ((basis @ terms) * w) - 1)))
    if not np.isfinite(worst) or worst > WEIGHT_TOLERANCE:
        raise FitError(f"weight fit: the law misses a weight by {100 * worst:.2f} %")
    return tuple(complex(term) for term in terms), worst


def check_signs(cell, entries, signed_steers):
    """The sign-0 entries of a cell, once the sign is seen to negate its
    gain at every conducting share of the signed steer words. Those words
    must be simulated with both signs; other words may come with sign 0
    alone, for the weight fit."""
    plain = {entry["steer"]: entry for entry in entries if entry["sign"] == 0}
    flipped = {entry["steer"]: entry for entry in entries if entry["sign"] == 1}
    wanted = set(signed_steers)
    if not wanted or not wanted <= set(plain) or set(flipped) != wanted \
            or len(plain) + len(flipped) != len(entries):
        raise FitError(f"cell {cell}: the two signs were not simulated at the same shares")
    for steer in sorted(wanted, reverse=True):
        gain, other = plain[steer]["gain"], flipped[steer]["gain"]
        if plain[steer]["share"] > CONDUCTING_SHARE and abs(gain + other) > 0.02 * abs(gain):
            raise FitError(f"cell {cell}: the sign does not negate the gain at steer {steer:03b}")
    return [entry for entry in entries if entry["sign"] == 0]


def weight(terms, share):
    a, b, c, d = terms
    return 1 / (a / share + b + c * share + d / share ** 2)


def group_shares(entries):
    """Tail share of each DAC group, from the I cell's measured shares at
    steer 001, 100 and 110."""
    found = {entry["steer"]: entry["share"] for entry in entries if entry["sign"] == 0}
    if not {0b001, 0b100, 0b110} <= set(found):
        raise FitError("group shares: steer words 001, 100 and 110 not all simulated")
    return found[0b001], found[0b110] - found[0b100], found[0b100]


def tanh_fundamental(level, points=256):
    """Peak of the fundamental of tanh(level sin t), the describing function
    of the model's limiter. Midpoint sampling of a period is exact to far
    below the fit's needs at 256 points."""
    level = np.atleast_1d(np.asarray(level, dtype=float))
    angle = (np.arange(points) + 0.5) * 2 * math.pi / points
    return 2 * np.mean(np.tanh(level[:, None] * np.sin(angle)) * np.sin(angle), axis=1)


def compression_db(drives, outputs):
    """Gain of each level less the gain of the first, in dB (negative once
    the stage compresses)."""
    drives = np.asarray(drives, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    return 20 * np.log10(outputs / drives) - 20 * math.log10(outputs[0] / drives[0])


COMPRESSION_SPAN_DB = 3.0
LIMIT_TOLERANCE_DB = 0.5


def fit_limit(curves, iterations=60):
    """Input level vlim of a limiter vlim tanh(v / vlim), scaled by each
    curve's own gain, whose fundamental compresses as the measured tones do
    down to 3 dB of compression. Every curve must pass 1 dB of compression.
    The level is searched by golden section on a log scale. Returns the
    level and the worst miss in dB over the points used."""
    used = []
    for drives, outputs in curves:
        drives = np.asarray(drives, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        if drives.size < 4 or drives.shape != outputs.shape or not np.all(np.isfinite(drives)) \
                or not np.all(np.isfinite(outputs)) or np.any(drives <= 0) or np.any(outputs <= 0):
            raise FitError("limit fit: drives and outputs are missing, short, not finite or not positive")
        if np.any(np.diff(drives) <= 0):
            raise FitError("limit fit: drives do not rise")
        measured = compression_db(drives, outputs)
        if measured.min() > -1.0:
            raise FitError(f"limit fit: no 1 dB compression up to a drive of {drives[-1]:g} V")
        inside = measured >= -COMPRESSION_SPAN_DB
        if np.count_nonzero(inside) < 3:
            raise FitError("limit fit: fewer than three levels inside 3 dB of compression")
        used.append((drives[inside], measured[inside], drives[0]))
    if not used:
        raise FitError("limit fit: no tone curve given")

    def misses(log_level):
        level = math.exp(log_level)
        found = []
        for drives, measured, first in used:
            model = 20 * np.log10(tanh_fundamental(drives / level) * level / drives)
            found.append(model - 20 * math.log10(tanh_fundamental(first / level)[0] * level / first) - measured)
        return np.concatenate(found)

    def cost(log_level):
        return float(np.sum(misses(log_level) ** 2))

    largest = max(float(drives[-1]) for drives, _, _ in used)
    low, high = math.log(0.05 * largest), math.log(20 * largest)
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(iterations):
        if cost(left) < cost(right):
            high, right = right, left
            left = high - ratio * (high - low)
        else:
            low, left = left, right
            right = low + ratio * (high - low)
    log_level = 0.5 * (low + high)
    worst = float(np.max(np.abs(misses(log_level))))
    if worst > LIMIT_TOLERANCE_DB:
        raise FitError(f"limit fit: a tanh limiter misses the measured compression by {worst:.2f} dB")
    return math.exp(log_level), worst


def limit_exponent(vlim_full, vlim_part, terms, share):
    """Exponent p of the model's share law for the input limit,
    vlim(x) = vlim(1) (x w(1) / w(x))^p, from the limits found at full share
    and at one part share x."""
    if not (vlim_full > 0 and vlim_part > 0 and 0 < share < 1):
        raise FitError("limit law: limits must be positive and the part share inside (0, 1)")
    ratio = share * abs(weight(terms, 1.0)) / abs(weight(terms, share))
    if abs(math.log(ratio)) < 0.02:
        raise FitError(f"limit law: the weights at shares 1 and {share:.3f} do not tell the laws apart")
    exponent = math.log(vlim_part / vlim_full) / math.log(ratio)
    if not -2 <= exponent <= 2:
        raise FitError(f"limit law: exponent {exponent:.2f} lies outside -2 to 2")
    return exponent
