"""Bit-error rate from eye opening and noise"""

import math

FORMULA = "Q = (V_eye / 2) / sigma, BER = 0.5 erfc(Q / sqrt(2))"

# Below this erfc() is taken from its asymptotic series, because the double underflows near Q = 38
SERIES_FROM = 20.0
SERIES_TERMS = 8


class BerError(ValueError):
    """An opening or a noise figure that gives no bit-error rate."""


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BerError(f"{name} {value!r} is not a finite number")
    return float(value)


def q_factor(opening, sigma):
    """Q of a decision at the centre of an eye of vertical opening `opening`, with Gaussian noise of rms sigma."""
    opening = _finite(opening, "eye opening")
    sigma = _finite(sigma, "noise rms")
    if sigma <= 0:
        raise BerError(f"noise rms {sigma} is not positive")
    if opening <= 0:
        raise BerError(f"eye opening {opening} is closed, so the formula does not apply")
    return opening / 2 / sigma


def log10_ber(q):
    """log10 of 0.5 erfc(q / sqrt(2)), for q >= 0."""
    q = _finite(q, "Q")
    if q < 0:
        raise BerError(f"Q {q} is negative")
    if q < SERIES_FROM:
        return math.log10(0.5 * math.erfc(q / math.sqrt(2)))

    # erfc(x) = exp(-x^2) / (x sqrt(pi)) (1 - 1/(2x^2) + 3/(2x^2)^2 - ...)
    x = q / math.sqrt(2)
    total, term = 1.0, 1.0
    for n in range(1, SERIES_TERMS):
        term *= -(2 * n - 1) / (2 * x * x)
        total += term
    natural = -x * x - math.log(x * math.sqrt(math.pi)) + math.log(total) + math.log(0.5)
    return natural / math.log(10)


def ber(q):
    """0.5 erfc(q / sqrt(2)); raises where the result would underflow to zero."""
    exponent = log10_ber(q)
    if q < SERIES_FROM:
        return 0.5 * math.erfc(q / math.sqrt(2))
    if exponent < -300:
        raise BerError(f"BER of 1e{exponent:.0f} is below what a double holds; use log10_ber")
    return 10 ** exponent


def ber_text(q):
    """The BER for q as text, in powers of ten where a double cannot hold it."""
    exponent = log10_ber(q)
    if exponent >= -300:
        return f"{10 ** exponent:.3g}"
    mantissa = 10 ** (exponent - math.floor(exponent))
    return f"{mantissa:.3g}e{math.floor(exponent)}"
