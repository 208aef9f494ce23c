"""Eye measurement and PRBS7 tests"""

from pathlib import Path

import numpy as np
import pytest

from piarxtia import eye
from piarxtia.eye import EyeError, eye_opening, prbs7, pwl_points, read_waveform, zero_opening

CASES = Path(__file__).parent / "cases"

BIT = 1e-9
PHASES = 64
AMPLITUDE = 0.02
BASELINE = 0.9
START = 2 * BIT
N_BITS = 254

# Every bit is a triangular pulse, 0.75 bit wide on each side of its peak, so
# only the own bit reaches a sample within 0.25 bit of the peak. The eye is then
# exactly AMPLITUDE at the peak delay and smaller at every other delay.
HALF_WIDTH = 48 / 64 * BIT
CHANNEL_DELAY = 20 / 64 * BIT
PEAK_DELAY = CHANNEL_DELAY + HALF_WIDTH

WINDOW = (START + 8 * BIT, START + (N_BITS - 6) * BIT)


def pulse_train(bits, weights=None):
    """Sum of triangular pulses, one per bit, scaled by weights (the bits by default)."""
    weights = np.asarray(bits, dtype=float) if weights is None else np.asarray(weights, dtype=float)

    # Sample on a grid that holds every corner, so interpolation is exact
    time = np.arange((N_BITS + 6) * 16 + 1) * (BIT / 16)
    peaks = START + np.arange(len(weights)) * BIT + PEAK_DELAY
    shapes = np.clip(1 - np.abs(time[None, :] - peaks[:, None]) / HALF_WIDTH, 0, None)
    return time, BASELINE + AMPLITUDE * (weights[:, None] * shapes).sum(axis=0)


@pytest.fixture(scope="module")
def bits():
    return prbs7(N_BITS)


def measure(time, voltage, bits, window=WINDOW):
    return eye_opening(time, voltage, bits, BIT, START, window, phases=PHASES, max_delay_bits=4)


# PRBS7


def runs(sequence):
    """Cyclic runs of a periodic sequence as (value, length) pairs."""
    sequence = list(sequence)
    shift = next(index for index in range(len(sequence)) if sequence[index] != sequence[index - 1])
    sequence = sequence[shift:] + sequence[:shift]
    found = []
    for value in sequence:
        if found and found[-1][0] == value:
            found[-1][1] += 1
        else:
            found.append([value, 1])
    return [tuple(run) for run in found]


def test_prbs7_period():
    sequence = prbs7(3 * 127)
    print("PRBS7 period check over three periods")
    assert sequence.dtype.kind == "i"
    assert set(sequence.tolist()) == {0, 1}
    assert np.array_equal(sequence[:127], sequence[127:254])
    assert np.array_equal(sequence[:127], sequence[254:])
    for period in range(1, 127):
        assert not np.array_equal(sequence[:127], sequence[period : period + 127]), period


def test_prbs7_balance_and_runs():
    period = prbs7(127)
    found = runs(period)
    print(f"{int(period.sum())} ones, {len(found)} runs")
    assert int(period.sum()) == 64
    assert int((period == 0).sum()) == 63
    assert len(found) == 64

    # Expect 2^(5-k) runs of each value for length k below 6
    for length in range(1, 6):
        for value in (0, 1):
            assert found.count((value, length)) == 2 ** (5 - length), (value, length)
    assert found.count((0, 6)) == 1
    assert found.count((1, 7)) == 1
    assert max(length for value, length in found if value == 0) == 6
    assert max(length for value, length in found if value == 1) == 7


def test_prbs7_recurrence_and_windows():
    sequence = prbs7(127 + 7)
    print("checking b[k] = b[k-6] xor b[k-7] and every 7-bit word")
    for index in range(7, len(sequence)):
        assert sequence[index] == sequence[index - 6] ^ sequence[index - 7]
    words = {tuple(sequence[index : index + 7]) for index in range(127)}
    assert len(words) == 127
    assert (0,) * 7 not in words


def test_prbs7_seed():
    first = prbs7(127, seed=0x7F)
    other = prbs7(127, seed=0x01)
    print("seeds give shifted copies of one sequence")
    assert not np.array_equal(first, other)
    doubled = np.concatenate([first, first])
    assert any(np.array_equal(doubled[shift : shift + 127], other) for shift in range(127))
    assert prbs7(0).size == 0


@pytest.mark.parametrize("n_bits, seed", [(-1, 0x7F), (10.0, 0x7F), (10, 0), (10, 0x80), (10, True), ("10", 1)])
def test_prbs7_bad_arguments(n_bits, seed):
    with pytest.raises(EyeError):
        prbs7(n_bits, seed)


# PWL stimulus


def test_pwl_points_corners():
    points = pwl_points([0, 1, 1, 0, 1], bit_period=1.0, edge=0.1, low=-2.0, high=3.0, start=0.5)
    print("corners", points)
    expected = [
        (0.5, -2.0),
        (1.5, -2.0),
        (1.6, 3.0),
        (3.5, 3.0),
        (3.6, -2.0),
        (4.5, -2.0),
        (4.6, 3.0),
        (5.5, 3.0),
    ]
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-12)
        assert value == expected_value


def test_pwl_points_prbs(bits):
    points = pwl_points(bits, BIT, 0.2 * BIT, 0.0, 20e-6, start=START)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    print(f"{len(points)} corners for {len(bits)} bits")
    assert np.all(np.diff(times) > 0)
    assert times[0] == START
    assert times[-1] == pytest.approx(START + len(bits) * BIT, rel=1e-12)
    changes = int(np.count_nonzero(np.diff(bits)))
    assert len(points) == 2 + 2 * changes

    # Check the level in the middle of every bit
    middles = START + (np.arange(len(bits)) + 0.5) * BIT
    assert np.array_equal(np.interp(middles, times, values), np.where(bits == 1, 20e-6, 0.0))


def test_pwl_points_held_lead_in():
    points = pwl_points([1, 0, 0], bit_period=1.0, edge=0.1, low=-2.0, high=3.0, start=2.0, held=0.5)
    print("corners", points)
    expected = [(0.0, 0.5), (2.0, 0.5), (2.1, 3.0), (3.0, 3.0), (3.1, -2.0), (5.0, -2.0)]
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-12)
        assert value == expected_value


@pytest.mark.parametrize(
    "arguments",
    [
        dict(bits=[0, 1], bit_period=1.0, edge=0.1, start=0.0, held=0.5),
        dict(bits=[0, 1], bit_period=1.0, edge=0.1, start=-1.0, held=0.5),
        dict(bits=[0, 1], bit_period=1.0, edge=0.1, start=1.0, held=float("nan")),
        dict(bits=[0, 1], bit_period=1.0, edge=0.1, start=1.0, held="0.5"),
        dict(bits=[0, 1], bit_period=1.0, edge=1.0),
        dict(bits=[0, 1], bit_period=1.0, edge=0.0),
        dict(bits=[0, 1], bit_period=0.0, edge=0.1),
        dict(bits=[0, 1], bit_period=float("nan"), edge=0.1),
        dict(bits=[], bit_period=1.0, edge=0.1),
        dict(bits=[0, 2], bit_period=1.0, edge=0.1),
        dict(bits=[0, 0.5], bit_period=1.0, edge=0.1),
        dict(bits=[0, 1], bit_period=1.0, edge=0.1, low=float("inf")),
    ],
)
def test_pwl_points_bad_arguments(arguments):
    arguments = dict(dict(low=0.0, high=1.0), **arguments)
    with pytest.raises(EyeError):
        pwl_points(**arguments)


# Eye opening


def test_known_eye(bits):
    time, voltage = pulse_train(bits)
    result = measure(time, voltage, bits)
    print(f"opening {result.opening * 1e3:.6f} mV at {result.delay * 1e12:.3f} ps")
    assert result.opening == pytest.approx(AMPLITUDE, abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY, abs=1e-16)


def test_known_eye_near_peak(bits):
    # Move the peak off the delay grid by a quarter phase
    time, voltage = pulse_train(bits)
    shift = BIT / PHASES / 4
    result = measure(time + shift, voltage, bits, window=(WINDOW[0] + shift, WINDOW[1]))
    print(f"opening {result.opening * 1e3:.6f} mV at {result.delay * 1e12:.3f} ps")
    assert result.opening == pytest.approx(AMPLITUDE * (1 - shift / HALF_WIDTH), abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY, abs=1e-16)


def test_amplitude_scales(bits):
    time, voltage = pulse_train(bits)
    result = measure(time, 2 * (voltage - BASELINE), bits)
    print(f"doubled waveform opens {result.opening * 1e3:.3f} mV")
    assert result.opening == pytest.approx(2 * AMPLITUDE, abs=1e-12)


def test_inverted_polarity_is_closed(bits):
    time, voltage = pulse_train(bits)
    result = measure(time, 2 * BASELINE - voltage, bits)
    print(f"inverted waveform opens {result.opening * 1e3:.3f} mV")
    assert result.opening < -AMPLITUDE / 2


@pytest.mark.parametrize("shift", [1, -1])
def test_bit_shift_moves_the_delay(bits, shift):
    # A pattern one bit late is found one bit early, and the reverse
    time, voltage = pulse_train(bits)
    result = measure(time, voltage, np.roll(bits, shift))
    print(f"pattern shifted by {shift}: {result.opening * 1e3:.3f} mV at {result.delay * 1e12:.3f} ps")
    assert result.opening == pytest.approx(AMPLITUDE, abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY - shift * BIT, abs=1e-16)


def test_eye_from_pwl(bits):
    edge = 16 / 64 * BIT
    points = pwl_points(bits, BIT, edge, -0.01, 0.01, start=START)
    time = np.array([time for time, _ in points])
    voltage = np.array([value for _, value in points])
    result = eye_opening(time, voltage, bits, BIT, START, WINDOW)
    print(f"NRZ opening {result.opening * 1e3:.6f} mV at {result.delay * 1e12:.3f} ps")

    # The eye is flat from the end of the edge to the next boundary
    assert result.opening == pytest.approx(0.02, abs=1e-12)
    assert edge - 1e-18 <= result.delay <= edge + BIT / 64 + 1e-18


def pick(bits, value, near):
    """Index of the bit nearest to near that holds value."""
    candidates = np.flatnonzero(bits == value)
    return int(candidates[np.argmin(np.abs(candidates - near))])


@pytest.mark.parametrize("one_weights", [(0.6, 0.8), (0.8, 0.6)])
@pytest.mark.parametrize("zero_weights", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_samples_anywhere(bits, one_weights, zero_weights):
    # Weaken two 1 bits and lift two 0 bits, early and late in the window
    weights = bits.astype(float)
    early_one, late_one = pick(bits, 1, 20), pick(bits, 1, 230)
    early_zero, late_zero = pick(bits, 0, 25), pick(bits, 0, 225)
    weights[[early_one, late_one]] = one_weights
    weights[[early_zero, late_zero]] = zero_weights
    time, voltage = pulse_train(bits, weights)
    result = measure(time, voltage, bits)
    print(f"ones {one_weights}, zeros {zero_weights}: {result.opening / AMPLITUDE:.6f} of the amplitude")
    assert result.opening == pytest.approx(0.3 * AMPLITUDE, abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY, abs=1e-16)


def test_window_limits_the_samples(bits):
    # A weak 1 bit just before the window counts only once the window includes it
    weights = bits.astype(float)
    weak = pick(bits, 1, 6)
    weights[weak] = 0.45
    time, voltage = pulse_train(bits, weights)
    first_sample = START + weak * BIT
    outside = measure(time, voltage, bits, window=(first_sample + 4 * BIT + 0.5 * BIT, WINDOW[1]))
    inside = measure(time, voltage, bits, window=(first_sample, WINDOW[1]))
    print(f"weak bit outside {outside.opening * 1e3:.3f} mV, inside {inside.opening * 1e3:.3f} mV")
    assert outside.opening == pytest.approx(AMPLITUDE, abs=1e-12)
    assert inside.opening == pytest.approx(0.45 * AMPLITUDE, abs=1e-12)


def test_window_judges_sample_times(bits):
    # A bit launched before the window is sampled inside it, and one launched inside is sampled after it
    weights = bits.astype(float)
    early, late = pick(bits, 1, 12), pick(bits, 1, 200)
    weights[[early, late]] = 0.45, 0.7
    time, voltage = pulse_train(bits, weights)
    window = (START + (early + 0.5) * BIT, START + (late + 1) * BIT)
    result = measure(time, voltage, bits, window=window)
    print(f"opening {result.opening / AMPLITUDE:.6f} of the amplitude")
    assert result.opening == pytest.approx(0.45 * AMPLITUDE, abs=1e-12)

    weights[early] = 1.0
    time, voltage = pulse_train(bits, weights)
    result = measure(time, voltage, bits, window=window)
    assert result.opening == pytest.approx(AMPLITUDE, abs=1e-12)


def test_delay_sweep_includes_its_end(bits):
    # Move the peak to exactly two bits of delay
    time, voltage = pulse_train(bits)
    shift = 2 * BIT - PEAK_DELAY
    window = (WINDOW[0] + shift, WINDOW[1])
    result = eye_opening(time + shift, voltage, bits, BIT, START, window, phases=PHASES, max_delay_bits=2)
    print(f"opening {result.opening * 1e3:.6f} mV at {result.delay * 1e12:.3f} ps")
    assert result.opening == pytest.approx(AMPLITUDE, abs=1e-12)
    assert result.delay == pytest.approx(2 * BIT, abs=1e-16)


def test_single_delay(bits):
    time, voltage = pulse_train(bits)
    shift = -PEAK_DELAY
    result = eye_opening(time + shift, voltage, bits, BIT, START, (WINDOW[0], WINDOW[1] + shift), max_delay_bits=0)
    assert result.opening == pytest.approx(AMPLITUDE, abs=1e-12)
    assert result.delay == 0.0


def centred_train(bits, centre, weights=None):
    """Pulse train about centre: a 1 peaks AMPLITUDE / 2 above it and a 0 as far below, scaled by weights."""
    weights = 2 * np.asarray(bits) - 1 if weights is None else weights
    time, voltage = pulse_train(bits, weights)
    return time, centre + (voltage - BASELINE) / 2


def measure_zero(time, voltage, bits, window=WINDOW):
    return zero_opening(time, voltage, bits, BIT, START, window, phases=PHASES, max_delay_bits=4)


@pytest.mark.parametrize("centre, expected", [(0.0, 0.020), (0.003, 0.014), (-0.003, 0.014),
                                              (0.015, -0.010), (-0.015, -0.010)])
def test_known_zero_opening(bits, centre, expected):
    # The opening about zero is the amplitude less twice the centre's distance from zero
    time, voltage = centred_train(bits, centre)
    result = measure_zero(time, voltage, bits)
    centred = measure(time, voltage, bits)
    print(f"eye centred at {centre * 1e3:+.0f} mV: {result.opening * 1e3:.6f} mV about zero at "
          f"{result.delay * 1e12:.3f} ps, {centred.opening * 1e3:.6f} mV about its centre")
    assert result.opening == pytest.approx(expected, abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY, abs=1e-16)
    assert centred.opening == pytest.approx(AMPLITUDE, abs=1e-12)


def test_zero_opening_scales(bits):
    time, voltage = centred_train(bits, 0.003)
    result = measure_zero(time, 2 * voltage, bits)
    print(f"doubled waveform opens {result.opening * 1e3:.3f} mV about zero")
    assert result.opening == pytest.approx(0.028, abs=1e-12)


def test_zero_opening_of_swapped_bits_is_negative(bits):
    time, voltage = centred_train(bits, 0.0)
    result = measure_zero(time, voltage, 1 - bits)
    print(f"swapped ones and zeros open {result.opening * 1e3:.3f} mV about zero")

    # Half a bit from the peak, own pulse and neighbour give a third of the amplitude each
    assert result.opening == pytest.approx(-2 * AMPLITUDE / 3, abs=1e-12)


@pytest.mark.parametrize("one_weights, zero_weights", [
    ((0.4, 0.6), (-0.7, -0.9)),
    ((0.6, 0.4), (-0.9, -0.7)),
    ((0.7, 0.9), (-0.4, -0.6)),
    ((0.9, 0.7), (-0.6, -0.4)),
])
def test_zero_opening_takes_the_smaller_margin(bits, one_weights, zero_weights):
    # Margins of 4 and 7 mV in either order give 8 mV about zero, and 11 mV about the centre
    weights = 2.0 * bits - 1
    weights[[pick(bits, 1, 20), pick(bits, 1, 230)]] = one_weights
    weights[[pick(bits, 0, 25), pick(bits, 0, 225)]] = zero_weights
    time, voltage = centred_train(bits, 0.0, weights)
    result = measure_zero(time, voltage, bits)
    centred = measure(time, voltage, bits)
    print(f"ones {one_weights}, zeros {zero_weights}: {result.opening * 1e3:.6f} mV about zero, "
          f"{centred.opening * 1e3:.6f} mV about the centre")
    assert result.opening == pytest.approx(0.008, abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY, abs=1e-16)
    assert centred.opening == pytest.approx(0.011, abs=1e-12)


@pytest.mark.parametrize("phases_late", [3, 40])
def test_zero_opening_follows_the_delay(bits, phases_late):
    shift = phases_late * BIT / PHASES
    time, voltage = centred_train(bits, 0.003)
    result = measure_zero(time + shift, voltage, bits, window=(WINDOW[0] + shift, WINDOW[1]))
    print(f"{phases_late} phases late: {result.opening * 1e3:.6f} mV about zero at {result.delay * 1e12:.3f} ps")
    assert result.opening == pytest.approx(0.014, abs=1e-12)
    assert result.delay == pytest.approx(PEAK_DELAY + shift, abs=1e-16)


def good_arguments(bits):
    time, voltage = pulse_train(bits)
    return dict(time=time, voltage=voltage, bits=bits, bit_period=BIT, start=START, window=WINDOW)


def replace_at(values, index, value):
    changed = np.array(values, dtype=float if isinstance(value, float) else None)
    changed[index] = value
    return changed


def garbled(name, message, change):
    return pytest.param(change, message, id=name)


EYE_CASES = [
    garbled("unequal lengths", "points", lambda a: dict(a, voltage=a["voltage"][:-1])),
    garbled("one point", "at least 2", lambda a: dict(a, time=a["time"][:1], voltage=a["voltage"][:1])),
    garbled("no points", "at least 2", lambda a: dict(a, time=[], voltage=[])),
    garbled("nan voltage", "not finite", lambda a: dict(a, voltage=replace_at(a["voltage"], 50, np.nan))),
    garbled("inf time", "not finite", lambda a: dict(a, time=np.append(a["time"][:-1], np.inf))),
    garbled("text voltage", "not numeric", lambda a: dict(a, voltage=["x"] * a["time"].size)),
    garbled("repeated time", "strictly increasing", lambda a: dict(a, time=replace_at(a["time"], 10, a["time"][9]))),
    garbled("reversed time", "strictly increasing", lambda a: dict(a, time=a["time"][::-1].copy())),
    garbled("window before waveform", "not inside", lambda a: dict(a, window=(-1e-9, WINDOW[1]))),
    garbled("window after waveform", "not inside", lambda a: dict(a, window=(WINDOW[0], a["time"][-1] + 1e-12))),
    garbled("window reversed", "empty or reversed", lambda a: dict(a, window=(WINDOW[1], WINDOW[0]))),
    garbled("window empty", "empty or reversed", lambda a: dict(a, window=(WINDOW[0], WINDOW[0]))),
    garbled("window nan", "not finite", lambda a: dict(a, window=(np.nan, WINDOW[1]))),
    garbled("window single", "pair", lambda a: dict(a, window=WINDOW[0])),
    garbled("bit 2", "only 0 and 1", lambda a: dict(a, bits=replace_at(a["bits"], 30, 2))),
    garbled("bit -1", "only 0 and 1", lambda a: dict(a, bits=replace_at(a["bits"], 30, -1))),
    garbled("bit 0.5", "only 0 and 1", lambda a: dict(a, bits=replace_at(a["bits"], 30, 0.5))),
    garbled("no bits", "non-empty", lambda a: dict(a, bits=[])),
    garbled("all ones", "no 0 sample", lambda a: dict(a, bits=np.ones(N_BITS, dtype=int))),
    garbled("all zeros", "no 1 sample", lambda a: dict(a, bits=np.zeros(N_BITS, dtype=int))),
    garbled("window holds one bit", "no . sample", lambda a: dict(a, window=(WINDOW[0], WINDOW[0] + 0.5 * BIT))),
    garbled("zero bit period", "not positive", lambda a: dict(a, bit_period=0.0)),
    garbled("nan start", "not finite", lambda a: dict(a, start=np.nan)),
]


def test_good_arguments_pass(bits):
    assert eye_opening(**good_arguments(bits)).opening == pytest.approx(AMPLITUDE, abs=1e-12)


@pytest.mark.parametrize("opening", [eye_opening, zero_opening])
@pytest.mark.parametrize("change, message", EYE_CASES)
def test_garbled_eye_input_raises(bits, change, message, opening):
    with pytest.raises(EyeError, match=message):
        opening(**change(good_arguments(bits)))


@pytest.mark.parametrize("opening", [eye_opening, zero_opening])
@pytest.mark.parametrize("phases, max_delay_bits", [(0, 4), (64, -1), (64.0, 4), (64, True)])
def test_bad_sweep_raises(bits, phases, max_delay_bits, opening):
    with pytest.raises(EyeError):
        opening(**good_arguments(bits), phases=phases, max_delay_bits=max_delay_bits)


# Bench patterns


def test_eye_pattern():
    pattern = eye.eye_pattern()
    warmup = eye.WARMUP_BITS
    print(f"{pattern.bits.size} bits from {pattern.start * 1e9:g} ns, read {pattern.window} s")
    assert np.array_equal(pattern.bits, prbs7(254)[127 - warmup:])
    assert 8 <= warmup < 127
    assert pattern.start == pytest.approx(eye.LEAD_IN_BITS * BIT, abs=1e-18)
    assert eye.LEAD_IN_BITS >= 2
    assert pattern.window[0] == pytest.approx(pattern.start + warmup * BIT, abs=1e-18)
    assert pattern.window[1] == pytest.approx(pattern.start + (warmup + 127) * BIT, abs=1e-18)
    assert pattern.stop == pattern.window[1]

    # The window holds a whole period, after the bits that precede it in an endless PRBS7
    assert np.array_equal(pattern.bits[warmup:], prbs7(127))
    assert np.array_equal(pattern.bits[:warmup], prbs7(127)[-warmup:])


def test_cid_pattern():
    pattern = eye.cid_pattern()
    warmup = eye.WARMUP_BITS
    bits = pattern.bits
    text = "".join(map(str, bits))
    ones = [len(run) for run in text.replace("0", " ").split()]
    zeros = [len(run) for run in text.replace("1", " ").split()]
    print(f"{bits.size} bits, longest runs {max(ones)} ones and {max(zeros)} zeros")
    assert bits.size == warmup + 72 + 127 + 72 + 20
    assert ones.count(72) == 1 and zeros.count(72) == 1
    assert sorted(ones)[-2] <= 7 and sorted(zeros)[-2] <= 6

    # The ones come first, and the window opens where they do
    assert text.index("1" * 72) == warmup and text.index("0" * 72) == warmup + 72 + 127
    assert pattern.window[0] == pytest.approx(pattern.start + warmup * BIT, abs=1e-18)
    assert pattern.window[1] == pytest.approx(pattern.start + bits.size * BIT, abs=1e-18)
    assert pattern.stop == pattern.window[1]

    # The warm-up and the stretch between the runs are parts of an endless PRBS7
    period = "".join(map(str, prbs7(127)))
    for stretch in (text[:warmup], text[warmup + 72:warmup + 72 + 127]):
        assert stretch in period + period
    assert len(text[warmup + 72:warmup + 72 + 127]) == 127


def test_pattern_levels_hold_the_average():
    pattern = eye.eye_pattern()
    points = pwl_points(pattern.bits, BIT, eye.EDGE, 0.0, 1.0, start=pattern.start, held=0.5)
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    middles = pattern.start + (np.arange(pattern.bits.size) + 0.5) * BIT
    assert np.all(np.interp(np.linspace(0, pattern.start, 9), times, values) == 0.5)
    assert np.array_equal(np.interp(middles, times, values), pattern.bits.astype(float))


# wrdata files


@pytest.mark.parametrize("name", ["wrdata_plain.txt", "wrdata_named.txt"])
def test_read_waveform(name):
    time, difference = read_waveform(CASES / name)
    print(f"{name}: {time.size} rows")
    assert time.size == 8
    assert np.allclose(time, np.arange(8) * 1e-10, rtol=0, atol=1e-22)

    # The file holds a 1 mV per 100 ps ramp on outp against 5 mV on outn
    assert np.allclose(difference, np.arange(8) * 1e-3 - 5e-3, rtol=0, atol=1e-15)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_empty.txt", "empty"),
        ("wrdata_text.txt", "not a number"),
        ("wrdata_columns.txt", "columns"),
        ("wrdata_time.txt", "time columns differ"),
    ],
)
def test_garbled_file_raises(name, message):
    print(f"{name} must be refused")
    with pytest.raises(EyeError, match=message):
        read_waveform(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(EyeError, match="cannot read"):
        read_waveform(tmp_path / "absent.txt")


PLAIN = (CASES / "wrdata_plain.txt").read_text()
NAMED = (CASES / "wrdata_named.txt").read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        pytest.param(" \n\n", "empty", id="blank"),
        pytest.param(NAMED.splitlines(keepends=True)[0], "data rows", id="header only"),
        pytest.param(PLAIN.splitlines(keepends=True)[0], "data rows", id="one row"),
        pytest.param(PLAIN.replace("7.00000000e-03", "nan"), "not a number", id="nan field"),
        pytest.param(PLAIN.replace("7.00000000e-03", "1e999"), "not finite", id="overflow"),
        pytest.param(PLAIN + NAMED.splitlines(keepends=True)[0], "not a number", id="late header"),
        pytest.param(NAMED.replace(" time    ", " t       ", 1), "scale names", id="unmatched scales"),
        pytest.param("\n" + PLAIN, "columns", id="leading blank"),
        pytest.param(PLAIN.replace("\n", "\n\n", 3), "columns", id="blank row"),
        pytest.param(PLAIN.replace(" 0.00000000e+00 ", " ", 1), "columns", id="short first row"),
    ],
)
def test_garbled_text_raises(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(EyeError, match=message):
        read_waveform(path)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(EyeError):
        read_waveform(path)


def test_waveform_file_feeds_the_eye(tmp_path, bits):
    # Write the synthetic eye as wrdata does, with outn as a constant
    time, voltage = pulse_train(bits)
    rows = [f" {t:.8e}  {v:.8e}  {t:.8e}  {0.5:.8e} " for t, v in zip(time, voltage)]
    path = tmp_path / "eye.txt"
    path.write_text("\n".join(rows) + "\n")
    time, difference = read_waveform(path)
    result = measure(time, difference, bits)
    print(f"opening from file {result.opening * 1e3:.4f} mV")
    assert result.opening == pytest.approx(AMPLITUDE, abs=1e-9)
    assert result.delay == pytest.approx(PEAK_DELAY, abs=1e-16)
