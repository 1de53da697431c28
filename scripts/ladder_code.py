"""Ladder code of a sampler trim code: offset binary, +m at 128 + m and -m at 127 - m."""
import math

LARGEST = 127
LADDER_BITS = 8


class CodeError(ValueError):
    pass


def sign_and_magnitude(code):
    """Sign (1 for plus) and magnitude of a signed code. The text "-0" and the float -0.0 are the
    negative zero, which the ladders place one step below +0."""
    if isinstance(code, bool):
        raise CodeError(f"unreadable code {code!r}")
    if isinstance(code, str):
        text = code.strip()
        negative = text.startswith("-")
        try:
            value = int(text)
        except ValueError:
            raise CodeError(f"unreadable code {code!r}") from None
    elif isinstance(code, float):
        if not math.isfinite(code) or code != int(code):
            raise CodeError(f"code {code!r} is not whole")
        negative = math.copysign(1.0, code) < 0
        value = int(code)
    else:
        try:
            value = int(code)
        except (TypeError, ValueError):
            raise CodeError(f"unreadable code {code!r}") from None
        if value != code:
            raise CodeError(f"code {code!r} is not whole")
        negative = value < 0
    if not -LARGEST <= value <= LARGEST:
        raise CodeError(f"code {value} outside -{LARGEST}..{LARGEST}")
    return (0 if negative else 1), abs(value)


def ladder_code(code):
    sign, magnitude = sign_and_magnitude(code)
    return 128 + magnitude if sign else 127 - magnitude


def ladder_bits(code):
    """Pin levels t7..t0: t7 is the sign and t_i = sign xnor m_i below it."""
    value = ladder_code(code)
    return [(value >> bit) & 1 for bit in range(LADDER_BITS - 1, -1, -1)]


def pin_names(prefix):
    """Code pins of a sampler, t7 first, on the nets of one named after prefix."""
    return [f"{prefix}_t{bit}" for bit in range(LADDER_BITS - 1, -1, -1)]
