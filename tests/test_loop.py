"""Offset loop figure tests"""

import math

import numpy as np
import pytest

from piarxtia import loop
from piarxtia.loop import LoopError

FREQ = np.logspace(2, 7, 101)


def high_pass(corner, level=60.0, peak=None):
    """First-order high-pass in dB, or a second-order one with the given damping."""
    s = 1j * FREQ / corner
    response = s / (1 + s) if peak is None else s * s / (s * s + 2 * peak * s + 1)
    return level + 20 * np.log10(np.abs(response))


@pytest.mark.parametrize("corner", [12e3, 20e3, 40e3])
def test_first_order_corner(corner):
    found, peaking = loop.low_corner(FREQ, high_pass(corner))
    print(f"corner {corner:.0f} Hz found at {found:.1f} Hz, peaking {peaking:.4f} dB")
    assert found == pytest.approx(corner, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=1e-3)


def test_double_corner_reads_double():
    single, _ = loop.low_corner(FREQ, high_pass(15e3))
    double, _ = loop.low_corner(FREQ, high_pass(30e3))
    print(f"15 kHz reads {single:.0f} Hz, 30 kHz reads {double:.0f} Hz")
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_level_does_not_move_the_corner():
    assert loop.low_corner(FREQ, high_pass(20e3, level=40.0))[0] == pytest.approx(
        loop.low_corner(FREQ, high_pass(20e3, level=70.0))[0], rel=1e-9)


def test_peaking_of_an_underdamped_loop():
    # Damping 0.3 peaks by 1 / (2 z sqrt(1 - z^2)), 4.85 dB
    _, peaking = loop.low_corner(FREQ, high_pass(20e3, peak=0.3))
    expected = -20 * math.log10(2 * 0.3 * math.sqrt(1 - 0.09))
    print(f"peaking {peaking:.3f} dB against {expected:.3f} dB")
    assert peaking == pytest.approx(expected, abs=0.05)


def test_first_rising_crossing_is_taken():
    # A notch above the corner crosses the edge again, and the first crossing counts
    tz = high_pass(10e3)
    notch = (FREQ > 200e3) & (FREQ < 300e3)
    tz[notch] -= 10
    found, _ = loop.low_corner(FREQ, tz)
    print(f"corner {found:.0f} Hz with a notch near 250 kHz")
    assert found == pytest.approx(10e3, rel=0.01)


@pytest.mark.parametrize("tz", [np.full(FREQ.size, 60.0), 60.0 + 6 * (FREQ < 1e4)])
def test_no_corner(tz):
    found, peaking = loop.low_corner(FREQ, tz)
    print(f"no corner: {found}, peaking {peaking:.2f} dB")
    assert found is None


def test_gain_at_low_frequency_is_peaking():
    _, peaking = loop.low_corner(FREQ, 60.0 + 6 * (FREQ < 1e4))
    assert peaking == pytest.approx(6.0)


@pytest.mark.parametrize("freq, tz, reference", [
    (FREQ[:2], high_pass(2e4)[:2], 1e6),
    (FREQ, high_pass(2e4)[:-1], 1e6),
    (FREQ[::-1], high_pass(2e4), 1e6),
    (FREQ, np.where(FREQ > 1e5, np.nan, high_pass(2e4)), 1e6),
    (FREQ, high_pass(2e4), 1e8),
    (FREQ, high_pass(2e4), 50.0),
    (-FREQ, high_pass(2e4), 1e6),
])
def test_bad_response_raises(freq, tz, reference):
    with pytest.raises(LoopError):
        loop.low_corner(freq, tz, reference)


def test_read_response(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency tz\n" + "".join(f" {f:.6e} {t:.6e}\n" for f, t in zip(FREQ, high_pass(2e4))))
    freq, tz = loop.read_response(path)
    assert np.allclose(freq, FREQ, rtol=1e-6) and np.allclose(tz, high_pass(2e4), rtol=1e-6)


@pytest.mark.parametrize("text", ["", " 1 2\n 3 4\n", " 1 2 3\n 4 5 6\n 7 8 9\n", " 1 2\n 3 x\n 5 6\n"])
def test_read_response_refuses(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(LoopError):
        loop.read_response(path)


def test_read_response_missing(tmp_path):
    with pytest.raises(LoopError):
        loop.read_response(tmp_path / "none.txt")
