"""Load resistor trim"""

import math
import numbers
from dataclasses import dataclass

import numpy as np

DEFAULT_CODE = 8
TARGET_DBOHM = 60.0
TRIM_CURRENTS = (10e-6, 40e-6)
WINDOW_DBOHM = (56.5, 62.8)
CODES = tuple(range(16))
MARGIN_DB = 0.1

# Readings are taken in the DC-coupled mode, with the offset loop held
DCOC_EN = 0
# A slope under this is what the closed offset loop leaves, a tenth of the window's low end
LOOP_SLOPE_OHM = 0.1 * 10 ** (WINDOW_DBOHM[0] / 20)

# Nominal load conductance is Gmax (1 - code / CODE_SPAN)
CODE_SPAN = 30


class TrimError(ValueError):
    """A reading is unusable or the part cannot be trimmed to target."""


@dataclass(frozen=True)
class Reading:
    code: int
    current: float
    volts: float


@dataclass(frozen=True)
class TrimResult:
    code: int
    predicted_code: int
    tz_default_dbohm: float
    tz_trimmed_dbohm: float
    figures_dbohm: dict
    readings: tuple


def check_code(code):
    """Return code as an int, or raise TrimError if it is not a trim code."""
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral):
        raise TrimError(f"trim code {code!r} is not an integer")
    if int(code) not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to {CODES[-1]}")
    return int(code)


def ratio(code):
    """Nominal transimpedance at code relative to the default code."""
    code = check_code(code)
    return (1 - DEFAULT_CODE / CODE_SPAN) / (1 - code / CODE_SPAN)


def nominal_step_db(code_a, code_b):
    """Size in dB of the nominal change from code_a to code_b."""
    return abs(20 * math.log10(ratio(code_b) / ratio(code_a)))


def dbohm(ohm):
    return 20 * math.log10(ohm)


def predict_code(tz_default_dbohm):
    """Code that the nominal table expects to land closest to target."""
    if isinstance(tz_default_dbohm, (bool, np.bool_)) or not isinstance(tz_default_dbohm, numbers.Real):
        raise TrimError(f"default figure {tz_default_dbohm!r} is not a number")
    if not math.isfinite(tz_default_dbohm):
        raise TrimError(f"default figure {tz_default_dbohm} is not finite")

    def error(code):
        return abs(tz_default_dbohm + 20 * math.log10(ratio(code)) - TARGET_DBOHM)

    return min(CODES, key=error)


def _reading(measure, code, current):
    value = measure(code, current, DCOC_EN)
    where = f"code {code} at {current * 1e6:g} uA"
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise TrimError(f"{where}: reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{where}: reading {value} is not finite")
    return value


def _slope(volts_low, volts_high):
    return (volts_high - volts_low) / (TRIM_CURRENTS[1] - TRIM_CURRENTS[0])


def _sweep(measure, code):
    code = check_code(code)
    readings = tuple(Reading(code, current, _reading(measure, code, current)) for current in TRIM_CURRENTS)

    # Reject a reading taken with the loop closed, then a falling or flat output
    ohm = _slope(readings[0].volts, readings[1].volts)
    if math.isfinite(ohm) and 0 < abs(ohm) < LOOP_SLOPE_OHM:
        raise TrimError(
            f"code {code}: slope {ohm:.4g} Ohm is near zero, as the closed offset loop leaves it; "
            f"read the part with dcoc_en = {DCOC_EN}"
        )
    if not (math.isfinite(ohm) and ohm > 0):
        raise TrimError(
            f"code {code}: slope {ohm:.4g} Ohm is not positive, so the outputs are swapped or the input is reversed"
        )
    return readings, ohm


def transimpedance(measure, code):
    """Two-point differential transimpedance in Ohm at code."""
    return _sweep(measure, code)[1]


def _limit_db(code, figure):
    # Judge against the step towards the target, or the inner step at the ends
    neighbour = code - 1 if figure > TARGET_DBOHM else code + 1
    if neighbour not in CODES:
        neighbour = code + 1 if neighbour < code else code - 1
    return nominal_step_db(code, neighbour) / 2 + MARGIN_DB


def trim(measure):
    """Trim one part, where measure(code, current, dcoc_en) returns outp - outn in volts."""
    figures = {}
    readings = []

    def figure(code):
        # Reuse a code that has already been measured
        if code not in figures:
            taken, ohm = _sweep(measure, code)
            readings.extend(taken)
            figures[code] = dbohm(ohm)
        return figures[code]

    # Measure the default code
    tz_default = figure(DEFAULT_CODE)
    low, high = WINDOW_DBOHM
    if not low <= tz_default <= high:
        raise TrimError(
            f"default code reads {tz_default:.2f} dBOhm, outside the trimmable window of {low} to {high} dBOhm"
        )

    # Predict from the nominal table
    predicted = predict_code(tz_default)
    code = predicted

    # Try the neighbour towards the target
    if figure(code) != TARGET_DBOHM:
        neighbour = code - 1 if figure(code) > TARGET_DBOHM else code + 1
        if neighbour in CODES and abs(figure(neighbour) - TARGET_DBOHM) < abs(figure(code) - TARGET_DBOHM):
            code = neighbour

    # Check the final figure
    error = abs(figures[code] - TARGET_DBOHM)
    limit = _limit_db(code, figures[code])
    if error > limit:
        raise TrimError(
            f"code {code} reads {figures[code]:.3f} dBOhm, {error:.3f} dB from target where {limit:.3f} dB is allowed"
        )

    return TrimResult(
        code=code,
        predicted_code=predicted,
        tz_default_dbohm=tz_default,
        tz_trimmed_dbohm=figures[code],
        figures_dbohm=dict(figures),
        readings=tuple(readings),
    )
