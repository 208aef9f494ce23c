"""Offset loop figures"""

import math

import numpy as np


class LoopError(ValueError):
    """A response is unusable for the loop's figures."""


def low_corner(freq, tz_db, reference=1e6):
    """Low -3 dB corner of a high-pass response and its peaking below the reference frequency.

    The corner is the first rising crossing of tz(reference) - 3 dB, interpolated on log frequency.
    Return (corner, peaking_db), or (None, peaking_db) where the response never rises through
    that level below the reference, as a loop with the wrong sign leaves it.
    """
    freq = np.asarray(freq, dtype=float)
    tz_db = np.asarray(tz_db, dtype=float)
    if freq.ndim != 1 or freq.shape != tz_db.shape or freq.size < 3:
        raise LoopError("frequency and response must be one-dimensional, of equal length and at least 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(tz_db))):
        raise LoopError("the response holds a value that is not finite")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise LoopError("frequency is not positive and strictly increasing")
    if not freq[0] < reference <= freq[-1]:
        raise LoopError(f"reference {reference:.6g} Hz is not above the first point and inside the sweep")

    # Level at the reference and the edge
    mid = float(np.interp(math.log10(reference), np.log10(freq), tz_db))
    below = freq <= reference
    peaking = float(tz_db[below].max() - mid)
    edge = mid - 3
    band, level = np.log10(freq[below]), tz_db[below]
    for index in range(level.size - 1):
        if level[index] < edge <= level[index + 1]:
            fraction = (edge - level[index]) / (level[index + 1] - level[index])
            return 10 ** (band[index] + fraction * (band[index + 1] - band[index])), peaking
    return None, peaking


def read_response(path):
    """Frequency and tz in dB from a file written by wrdata FILE tz."""
    try:
        rows = [line.split() for line in open(path, encoding="utf-8").read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if rows and not _numeric(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 3:
        raise LoopError(f"{path} holds {len(rows)} data rows where at least 3 are needed")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise LoopError(f"{path} must hold 2 columns, frequency and tz")
    return data[:, 0], data[:, 1]


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
