# ==============================================================================
# trim.py   I/Q gain trim choice
# ==============================================================================
"""The trim balances the gain of the 0 degree state (I cell alone) against the
90 degree state (Q cell alone) at the typical corner and 27 C."""

import math

TRIM_CODES = tuple(range(-16, 16))


class TrimError(ValueError):
    pass


def choose_trim(gain_i_db, gain_q_db):
    """The code whose 0 and 90 degree gains lie closest. Both arguments map
    trim code to gain in dB, over the same codes. Ties go to the smaller code
    magnitude, then to the lower code."""
    if not gain_i_db or set(gain_i_db) != set(gain_q_db):
        raise TrimError("trim: the 0 and 90 degree gains do not cover the same codes")
    for code in gain_i_db:
        if code not in TRIM_CODES:
            raise TrimError(f"trim: code {code} is outside -16 to 15")
        for value in (gain_i_db[code], gain_q_db[code]):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"trim: gain at code {code} is not a finite number")
    return min(gain_i_db, key=lambda code: (abs(gain_i_db[code] - gain_q_db[code]), abs(code), code))


def estimate(gain_i_db, gain_q_db):
    """First guess from a few codes: where the gain difference, interpolated
    in straight lines between the codes given, crosses zero; else the end
    code with the smaller difference."""
    choose_trim(gain_i_db, gain_q_db)
    points = sorted((code, gain_i_db[code] - gain_q_db[code]) for code in gain_i_db)
    for (left, low), (right, high) in zip(points, points[1:]):
        if low == 0:
            return left
        if low * high < 0:
            return round(left + (right - left) * low / (low - high))
    return min(points, key=lambda point: abs(point[1]))[0]


def margin(code):
    """Codes between the chosen code and the nearer end of the range."""
    if code not in TRIM_CODES:
        raise TrimError(f"trim: code {code!r} is outside -16 to 15")
    return min(code - TRIM_CODES[0], TRIM_CODES[-1] - code)


def neighbours(code, span=1):
    return [near for near in range(code - span, code + span + 1) if near in TRIM_CODES]


def unsettled(gain_i_db, gain_q_db):
    """Neighbours of the best code so far that are not simulated yet. The gain
    difference rises with the code, so a best code whose neighbours are all
    simulated is the best of the whole range."""
    best = choose_trim(gain_i_db, gain_q_db)
    return [code for code in neighbours(best) if code not in gain_i_db]
