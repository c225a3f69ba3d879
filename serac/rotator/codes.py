"""Codes of the rotator's axes and their gains.

An axis takes a 5-bit code D[4:0]. Bits 0 to 3 set the polarity of the cells of weight 1, 2, 4
and 8, and bit 4 enables the -1 cell, so the axis gain is g = sum (2 D[k] - 1) 2^k - D[4]. The
32 codes give every integer from -16 to +15 once. The code 16 (D[3:0] = 0 with D[4] = 1) gives
-16, which is never used, so it is refused wherever a code is taken.
"""

BITS = 5
CODES = 2 ** BITS
WEIGHTS = (1, 2, 4, 8)
REFUSED_CODE = 0b10000
REFUSED_GAIN = -16


class CodeError(ValueError):
    pass


def check_code(code):
    """Return CODE as an int, or raise CodeError if it is not a valid axis code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise CodeError(f"an axis code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise CodeError(f"axis code {code} is outside 0 to {CODES - 1}")
    if code == REFUSED_CODE:
        raise CodeError(f"axis code {code:05b} gives {REFUSED_GAIN}, which is never used")
    return code


def bits(code):
    """D[0] to D[4] of an axis code."""
    check_code(code)
    return tuple((code >> index) & 1 for index in range(BITS))


def bit_string(code):
    """The code written D[4:0], as in the code table."""
    check_code(code)
    return f"{code:05b}"


def axis_gain(code):
    digits = bits(code)
    return sum((2 * digits[index] - 1) * weight for index, weight in enumerate(WEIGHTS)) - digits[4]


def axis_code(gain):
    """The one code that gives GAIN."""
    if isinstance(gain, bool) or not isinstance(gain, int):
        raise CodeError(f"an axis gain must be an integer, not {gain!r}")
    if gain == REFUSED_GAIN:
        raise CodeError(f"axis gain {REFUSED_GAIN} is never used")
    for code in range(CODES):
        if code != REFUSED_CODE and axis_gain(code) == gain:
            return code
    raise CodeError(f"no axis code gives {gain}; the gains run from -15 to +15")


def phasor(gain_i, gain_q):
    """Differential output in unit gains for inputs I at 0 degrees and Q at -90 degrees.

    The pairs invert, so the output is -(g_I - j g_Q).
    """
    return -(gain_i - 1j * gain_q)


# every valid (I code, Q code), I first
VALID_CODES = tuple(code for code in range(CODES) if code != REFUSED_CODE)
PAIRS = tuple((code_i, code_q) for code_i in VALID_CODES for code_q in VALID_CODES)


def select_levels(axis, code, supply):
    """Levels of the select lines of AXIS for CODE: S and SB of bits 0 to 3, then DX and DXB."""
    digits = bits(code)
    levels = []
    for index in range(4):
        levels += [(f"S{axis}{index}", supply * digits[index]), (f"SB{axis}{index}", supply * (1 - digits[index]))]
    levels += [(f"DX{axis}", supply * digits[4]), (f"DXB{axis}", supply * (1 - digits[4]))]
    return levels
