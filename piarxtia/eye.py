"""Eye opening and PRBS7 stimulus"""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PRBS7_PERIOD = 127

# Bench stimulus at 1 Gb/s with 80 ps edges
BIT_PERIOD = 1e-9
EDGE = 80e-12

# Bits of the pattern that run before the window is read. They are the bits that precede the window in
# an endless PRBS7, and they outlast the chain's memory (a few bits) several times, so the eye reads as
# it did after a whole period.
WARMUP_BITS = 24

# Hold the photocurrent at its average for the operating point and these bits, so that the offset loop starts
# centred on it. With its corner near 20 kHz the loop moves under a tenth of the way in a whole eye run.
LEAD_IN_BITS = 4

# Runs of identical digits inserted into the pattern of the cid bench
CID_RUN_BITS = 72
CID_TAIL_BITS = 20

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class EyeError(ValueError):
    """A waveform, bit pattern or wrdata file is unusable."""


@dataclass(frozen=True)
class EyeResult:
    opening: float
    delay: float


@dataclass(frozen=True)
class Pattern:
    """A bench stimulus: its bits, the launch of bit 0, the sample times read and the end of the run."""

    name: str
    title: str
    bits: np.ndarray
    start: float
    window: tuple
    stop: float

    @property
    def command(self):
        return f"python3 -m piarxtia.eye {self.name} > benches/{self.name}.spice"


def _integer(value, name, lowest, highest=None):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Integral):
        raise EyeError(f"{name} {value!r} is not an integer")
    if value < lowest or (highest is not None and value > highest):
        raise EyeError(f"{name} {value} is out of range")
    return int(value)


def _real(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise EyeError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise EyeError(f"{name} {value} is not finite")
    return float(value)


def _positive(value, name):
    value = _real(value, name)
    if value <= 0:
        raise EyeError(f"{name} {value} is not positive")
    return value


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise EyeError("bits must be a non-empty sequence")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise EyeError("bits must hold only 0 and 1")
    return array.astype(int)


def _samples(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise EyeError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise EyeError(f"{name} holds a value that is not finite")
    return array


def prbs7(n_bits, seed=0x7F):
    """PRBS7 bits from the x^7 + x^6 + 1 Fibonacci register."""
    n_bits = _integer(n_bits, "bit count", 0)
    state = _integer(seed, "PRBS7 seed", 1, 0x7F)
    bits = np.empty(n_bits, dtype=int)
    for index in range(n_bits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def pwl_points(bits, bit_period, edge, low, high, start=0.0, held=None):
    """Corner points (time, value) of an NRZ waveform with linear edges.

    With held given, the waveform sits at that level from time 0 to start and ramps to the first bit over one edge.
    """
    bits = _bits(bits)
    bit_period = _positive(bit_period, "bit period")
    edge = _positive(edge, "edge time")
    if edge >= bit_period:
        raise EyeError(f"edge time {edge} must be shorter than the bit period {bit_period}")
    low = _real(low, "low level")
    high = _real(high, "high level")
    start = _real(start, "start time")
    levels = np.where(bits == 1, high, low)

    # Hold the lead-in level, then ramp into the first bit
    if held is None:
        points = [(start, levels[0])]
    else:
        held = _real(held, "held level")
        if start <= 0:
            raise EyeError(f"a held level needs a start time after 0, not {start}")
        points = [(0.0, held), (start, held), (start + edge, levels[0])]

    # Place a ramp at every level change
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = start + index * bit_period
            points.append((boundary, levels[index - 1]))
            points.append((boundary + edge, levels[index]))
    points.append((start + len(bits) * bit_period, levels[-1]))

    # Catch times merged by rounding
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise EyeError("edge time is too close to the bit period for the start time given")
    return [(float(time), float(value)) for time, value in points]


def pattern_bits():
    """The PRBS7 bits of the eye bench, the end of one period and the whole next."""
    return prbs7(2 * PRBS7_PERIOD)[PRBS7_PERIOD - WARMUP_BITS:]


def pattern_times(count):
    """Launch of the first bit, opening of the window and end of a pattern of count bits after the warm-up.

    Each is rounded to the picosecond, so that the window's end equals the transient's stop time as ngspice reads it.
    """
    def at(bits):
        return round(bits * BIT_PERIOD * 1e12) / 1e12

    return at(LEAD_IN_BITS), at(LEAD_IN_BITS + WARMUP_BITS), at(LEAD_IN_BITS + count)


def eye_pattern():
    """The eye bench: a warm-up and a PRBS7 period after the lead-in, read on the period."""
    bits = pattern_bits()
    start, window, stop = pattern_times(bits.size)
    return Pattern("prbs7", "PRBS7 photocurrent", bits, start, (window, stop), stop)


def cid_pattern():
    """The cid bench: a warm-up, a run of ones, a PRBS7 period, a run of zeros and a few bits, read from the ones on."""
    period = prbs7(PRBS7_PERIOD)
    ones = np.ones(CID_RUN_BITS, dtype=int)
    zeros = np.zeros(CID_RUN_BITS, dtype=int)

    # Rotate the periods so that each run meets the other digit on both sides and is exactly CID_RUN_BITS long.
    # The period opens with six zeros and closes with seven ones.
    first_one = int(np.argmax(period))
    bits = np.concatenate([np.roll(period, -1)[-WARMUP_BITS:], ones, period, zeros,
                           np.roll(period, -first_one)[:CID_TAIL_BITS]])
    start, window, stop = pattern_times(bits.size)
    title = f"PRBS7 photocurrent with runs of {CID_RUN_BITS} identical digits"
    return Pattern("cid", title, bits, start, (window, stop), stop)


PATTERNS_BY_NAME = {"prbs7": eye_pattern, "cid": cid_pattern}


def pattern_include(pattern, bit_period=BIT_PERIOD, edge=EDGE, pairs_per_line=4):
    """SPICE include that holds the photodiode source IPD, a PWL at the parameter iavg up to the pattern's start,
    then between the parameters ilow and ihigh."""
    points = pwl_points(pattern.bits, bit_period, edge, 0.0, 1.0, start=pattern.start, held=0.5)
    names = {0.0: "{ilow}", 0.5: "{iavg}", 1.0: "{ihigh}"}
    pairs = [f"{time:.6g} {names[value]}" for time, value in points]
    lines = [
        f"* {pattern.title}, {len(pattern.bits)} bits after {pattern.start * 1e9:g} ns at the average",
        f"* Generated by {pattern.command}, do not edit",
        "IPD vdd pda dc {iavg} pwl(",
    ]
    for index in range(0, len(pairs), pairs_per_line):
        lines.append("+ " + " ".join(pairs[index:index + pairs_per_line]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def _sweep(time, voltage, bits, bit_period, start, window, phases, max_delay_bits):
    """Sampling delays, and at each the lowest 1 sample and the highest 0 sample inside window."""
    time = _samples(time, "time")
    voltage = _samples(voltage, "voltage")
    if time.shape != voltage.shape:
        raise EyeError(f"time has {time.size} points and voltage has {voltage.size}")
    if time.size < 2:
        raise EyeError("a waveform needs at least 2 points")
    if not np.all(np.diff(time) > 0):
        raise EyeError("time is not strictly increasing")
    bits = _bits(bits)
    bit_period = _positive(bit_period, "bit period")
    start = _real(start, "start time")
    phases = _integer(phases, "phase count", 1)
    max_delay_bits = _integer(max_delay_bits, "delay range", 0)

    # Check the window against the waveform
    try:
        t_from, t_to = window
    except (TypeError, ValueError):
        raise EyeError(f"window {window!r} is not a (from, to) pair") from None
    t_from = _real(t_from, "window start")
    t_to = _real(t_to, "window end")
    if not t_from < t_to:
        raise EyeError(f"window {t_from:.6g} to {t_to:.6g} s is empty or reversed")
    if not (time[0] <= t_from and t_to <= time[-1]):
        raise EyeError(
            f"window {t_from:.6g} to {t_to:.6g} s is not inside the waveform, {time[0]:.6g} to {time[-1]:.6g} s"
        )

    # Sweep the sampling delay
    delays = np.arange(max_delay_bits * phases + 1) * (bit_period / phases)
    launches = start + np.arange(bits.size) * bit_period
    lowest_ones = np.empty(delays.size)
    highest_zeros = np.empty(delays.size)
    for index, delay in enumerate(delays):
        sample_times = launches + delay
        inside = (sample_times >= t_from) & (sample_times <= t_to)
        ones = inside & (bits == 1)
        zeros = inside & (bits == 0)
        if not ones.any() or not zeros.any():
            missing = "1" if not ones.any() else "0"
            raise EyeError(f"the window holds no {missing} sample at delay {delay:.6g} s")
        lowest_ones[index] = np.interp(sample_times[ones], time, voltage).min()
        highest_zeros[index] = np.interp(sample_times[zeros], time, voltage).max()
    return delays, lowest_ones, highest_zeros


def eye_opening(time, voltage, bits, bit_period, start, window, phases=64, max_delay_bits=4):
    """Best vertical eye opening over sampling delays, and the delay where it occurs.

    Bit k is launched at start + k * bit_period. At each delay every bit whose sample
    time falls inside window (inclusive) is sampled by linear interpolation. On a tie
    the earliest delay is returned.
    """
    delays, lowest_ones, highest_zeros = _sweep(time, voltage, bits, bit_period, start, window, phases,
                                                max_delay_bits)
    openings = lowest_ones - highest_zeros
    best = int(np.argmax(openings))
    return EyeResult(opening=float(openings[best]), delay=float(delays[best]))


def zero_opening(time, voltage, bits, bit_period, start, window, phases=64, max_delay_bits=4):
    """Best vertical opening about zero over sampling delays, and the delay where it occurs.

    The eye that a decision at zero sees: at each delay, twice the smaller of the lowest 1
    sample and minus the highest 0 sample. It is negative where the eye does not straddle
    zero. Sampling and ties are as in eye_opening.
    """
    delays, lowest_ones, highest_zeros = _sweep(time, voltage, bits, bit_period, start, window, phases,
                                                max_delay_bits)
    openings = 2 * np.minimum(lowest_ones, -highest_zeros)
    best = int(np.argmax(openings))
    return EyeResult(opening=float(openings[best]), delay=float(delays[best]))


def read_waveform(path):
    """Time and outp - outn from a file written by wrdata FILE v(outp) v(outn)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise EyeError(f"cannot read {path}: {error}") from None
    lines = text.rstrip().splitlines()
    if not lines:
        raise EyeError(f"{path} is empty")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 4:
            raise EyeError(f"{path}:{number}: found {len(fields)} columns where 4 are expected")
        numeric = [_NUMBER.fullmatch(field) is not None for field in fields]

        # Skip the vector names that wr_vecnames writes
        if number == 1 and not any(numeric):
            if fields[0] != fields[2]:
                raise EyeError(f"{path}:1: scale names {fields[0]} and {fields[2]} differ")
            continue

        if not all(numeric):
            bad = fields[numeric.index(False)]
            raise EyeError(f"{path}:{number}: field {bad!r} is not a number")
        rows.append([float(field) for field in fields])

    if len(rows) < 2:
        raise EyeError(f"{path} holds {len(rows)} data rows where at least 2 are needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path} holds a value that is not finite")
    mismatch = np.flatnonzero(data[:, 0] != data[:, 2])
    if mismatch.size:
        row = int(mismatch[0])
        raise EyeError(f"{path}: time columns differ in data row {row + 1} ({data[row, 0]!r} and {data[row, 2]!r})")
    return data[:, 0], data[:, 1] - data[:, 3]


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2 or sys.argv[1] not in PATTERNS_BY_NAME:
        sys.exit(f"usage: python3 -m piarxtia.eye {{{'|'.join(PATTERNS_BY_NAME)}}}")
    print(pattern_include(PATTERNS_BY_NAME[sys.argv[1]]()), end="")
