"""Long PRBS patterns, split PWL tables and binary rawfiles"""

import re
from pathlib import Path

import numpy as np

# Points that ngspice repeats at one time may differ by rounding, at most this share of the vector's largest value
REPEAT_MATCH = 1e-9

# Fibonacci registers x^n + x^(n-1) + 1, each of maximal length
PRBS_ORDERS = (7, 15)


class LongEyeError(ValueError):
    """A pattern, PWL table or rawfile is unusable."""


def prbs(order, count):
    """count bits of the PRBS of this order from an all-ones register; order 7 matches eye.prbs7."""
    if order not in PRBS_ORDERS:
        raise LongEyeError(f"PRBS order {order!r} is not one of {PRBS_ORDERS}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise LongEyeError(f"bit count {count!r} is not a non-negative integer")
    mask = (1 << order) - 1
    state = mask
    bits = np.empty(int(count), dtype=int)
    for index in range(int(count)):
        bit = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def split_pwl(times, values, size, gap):
    """Split a PWL waveform into tables of at most size + 1 points whose sum is the waveform.

    The first table holds the waveform itself up to its last point, and each later table holds
    the change since the end of the one before, so every table but the last is constant once it
    ends. No two tables share a point in time, because ngspice was seen to stall for good where
    two sources set a breakpoint at one instant. A later table starts gap after the end of the
    one before, so the waveform lags by gap over that one interval.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise LongEyeError("times and values must be equal vectors of at least 2 points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise LongEyeError("a time or value is not finite")
    if isinstance(size, bool) or not isinstance(size, int) or size < 1:
        raise LongEyeError(f"table size {size!r} is not a positive integer")
    steps = np.diff(times)
    if not np.all(steps > 0):
        raise LongEyeError("times are not strictly increasing")
    if not (0 < gap < steps.min() / 2):
        raise LongEyeError(f"gap {gap!r} is not positive and well inside the shortest interval")

    tables = [(times[:size + 1], values[:size + 1])]
    for last in range(size, times.size - 1, size):
        stop = min(times.size, last + size + 1)
        table_times = np.concatenate([[times[last] + gap], times[last + 1:stop]])
        table_values = np.concatenate([[0.0], values[last + 1:stop] - values[last]])
        tables.append((table_times, table_values))
    return tables


def pwl_chain(prefix, top, tables, time_format="{:.13g}", value_format="{:.6e}", pairs_per_line=6):
    """SPICE lines for voltage sources in series from 0 to node top, one for each PWL table.

    A long PWL in a single source is slow, because ngspice searches its table from the start at
    every time point. A source outside its own table costs nothing.
    """
    if not tables:
        raise LongEyeError("no PWL table to write")
    lines = []
    for index, (times, values) in enumerate(tables):
        plus = top if index == len(tables) - 1 else f"{prefix.lower()}_{index + 1}"
        minus = "0" if index == 0 else f"{prefix.lower()}_{index}"
        pairs = [f"{time_format.format(time)} {value_format.format(value)}" for time, value in zip(times, values)]
        lines.append(f"{prefix}{index} {plus} {minus} pwl(")
        for start in range(0, len(pairs), pairs_per_line):
            lines.append("+ " + " ".join(pairs[start:start + pairs_per_line]))
        lines.append("+ )")
    return lines


def read_raw(path, names):
    """{name: vector} for the time scale and the vectors names from a binary rawfile of real data."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LongEyeError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise LongEyeError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace")

    # Read the header fields
    def field(name):
        match = re.search(rf"(?m)^{name}:\s*(.+)$", header)
        if not match:
            raise LongEyeError(f"{path}: no {name} line")
        return match.group(1).strip()

    if field("Flags") != "real":
        raise LongEyeError(f"{path}: flags {field('Flags')!r}, not real")
    try:
        variables = int(field("No. Variables"))
        points = int(field("No. Points"))
    except ValueError:
        raise LongEyeError(f"{path}: unreadable variable or point count") from None
    parts = re.split(r"(?m)^Variables:\s*$", header, maxsplit=1)
    if len(parts) != 2:
        raise LongEyeError(f"{path}: no variable list")
    listed = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+", parts[1])
    found = [name.lower() for _, name in listed]
    if len(found) != variables or [int(number) for number, _ in listed] != list(range(variables)):
        raise LongEyeError(f"{path}: the variable list does not match its count of {variables}")
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LongEyeError(f"{path}: no vector {', '.join(missing)}")

    # Check the size before reading the points
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != points * variables * 8:
        raise LongEyeError(f"{path}: {len(body)} bytes of data for {points} points of {variables} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise LongEyeError(f"{path}: a value is not finite")

    # Drop the repeated points that ngspice writes where two breakpoints meet
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise LongEyeError(f"{path}: time falls at point {int(np.flatnonzero(steps < 0)[0]) + 2}")
    repeated = np.flatnonzero(steps == 0)
    scale = np.max(np.abs(table), axis=0)
    if np.any(np.abs(table[repeated] - table[repeated + 1]) > REPEAT_MATCH * scale):
        raise LongEyeError(f"{path}: two points at one time hold different values")
    table = np.delete(table, repeated + 1, axis=0)
    if table.shape[0] < 2:
        raise LongEyeError(f"{path}: fewer than 2 distinct points")
    return {name: table[:, found.index(name)].copy() for name in wanted}
