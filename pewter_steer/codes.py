# ==============================================================================
# codes.py   phase code to DAC steering and sign levels
# ==============================================================================
"""The one code table of the macro. The RTL encoder and every analog bench follow it."""

import dataclasses

STEP_DEG = 22.5
CODES = range(16)

# Steering per position in a quadrant: bit K sends group K to the I tail.
# Groups hold a, 1/2 - a and 1/2 of the tail current.
EVEN_QUADRANT = (0b111, 0b110, 0b100, 0b001)
ODD_QUADRANT = (0b000, 0b001, 0b100, 0b110)

# Sign of the I and Q weights per quadrant, 1 for negative
SIGNS = ((0, 0), (1, 0), (1, 1), (0, 1))


@dataclasses.dataclass(frozen=True)
class Controls:
    steer: int
    sign_i: int
    sign_q: int

    def levels(self):
        """Control line name to logic level, as the top level names them."""
        lines = {f"steer{bit}": (self.steer >> bit) & 1 for bit in range(3)}
        lines["sign_i"] = self.sign_i
        lines["sign_q"] = self.sign_q
        return lines

    def word(self):
        """The encoder's output vector {sign_q, sign_i, steer[2:0]}."""
        return self.sign_q << 4 | self.sign_i << 3 | self.steer


def controls(code):
    if code not in CODES:
        raise ValueError(f"phase code {code!r} is outside 0 to 15")
    quadrant, position = divmod(code, 4)
    steer = (ODD_QUADRANT if quadrant % 2 else EVEN_QUADRANT)[position]
    sign_i, sign_q = SIGNS[quadrant]
    return Controls(steer, sign_i, sign_q)


def trim_levels(trim):
    """TRIM[4:0] lines for a two's complement trim code."""
    if not -16 <= trim <= 15:
        raise ValueError(f"trim code {trim!r} is outside -16 to 15")
    word = trim & 0b11111
    return {f"trim{bit}": (word >> bit) & 1 for bit in range(5)}
