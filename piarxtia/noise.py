"""Noise densities and seeded noise waveforms"""

import math
from pathlib import Path

import numpy as np

from piarxtia import fit


class NoiseError(ValueError):
    """A noise table is unusable, or a waveform cannot be made from it."""


def read_density(path, column):
    """(frequency, density) from a wrdata file of .noise spectra, 4 columns (f in f on).

    column 1 is the input-referred density and column 3 the output density.
    """
    path = Path(path)
    if column not in (1, 3):
        raise NoiseError(f"column {column} of a noise table is not a density")
    try:
        table = fit.read_table(path, 4)
    except fit.FitError as error:
        raise NoiseError(str(error)) from None
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise NoiseError(f"{path}: the two frequency columns differ")
    freq, density = table[:, 0], table[:, column]
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise NoiseError(f"{path}: the frequencies are not positive and rising")
    if np.any(density < 0) or not np.any(density > 0):
        raise NoiseError(f"{path}: the density in column {column} is negative or zero throughout")
    return freq, density


def band_rms(freq, density, band):
    """rms of a density (per root hertz) over band, by the trapezoid rule on its square."""
    try:
        return fit.band_rms(freq, density, band)
    except fit.FitError as error:
        raise NoiseError(str(error)) from None


def _check_waveform(freq, density, count, step):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise NoiseError("frequency and density must be equal vectors of at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("a frequency or density value is not finite")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("a density is negative")
    if isinstance(count, bool) or int(count) != count or count < 4:
        raise NoiseError(f"sample count {count!r} is not an integer of at least 4")
    if not (math.isfinite(step) and step > 0):
        raise NoiseError(f"time step {step!r} is not positive")
    return freq, density, int(count), float(step)


def bin_power(freq, density, count, step):
    """Power of each FFT bin of a record of count samples at step, from a density given at freq.

    The density is interpolated on log-log axes and taken as zero outside the frequencies given.
    DC and the Nyquist bin carry no power.
    """
    freq, density, count, step = _check_waveform(freq, density, count, step)
    resolution = 1 / (count * step)
    bins = np.arange(count // 2 + 1) * resolution
    power = np.zeros(bins.size)
    inside = (bins >= freq[0]) & (bins <= freq[-1])
    inside[0] = inside[-1] = False
    if not inside.any():
        raise NoiseError(f"no bin of {resolution:.4g} Hz spacing falls inside {freq[0]:.4g} to {freq[-1]:.4g} Hz")

    # Interpolate the square on log-log axes, keeping zero densities at zero
    square = density ** 2
    positive = square > 0
    logs = np.full(square.size, -np.inf)
    logs[positive] = np.log(square[positive])
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(freq), logs)) * resolution
    return bins, power


def expected_rms(freq, density, count, step):
    """rms that synthesise() aims at for these arguments."""
    _, power = bin_power(freq, density, count, step)
    return math.sqrt(float(power.sum()))


def synthesise(freq, density, count, step, seed):
    """count samples at step of stationary Gaussian noise with the one-sided density given at freq.

    Each bin gets a complex Gaussian amplitude from numpy's default_rng(seed), so a seed always
    gives the same waveform. The band runs from 1 / (count step) to the Nyquist frequency.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise NoiseError(f"seed {seed!r} is not a non-negative integer")
    _, power = bin_power(freq, density, count, step)
    generator = np.random.default_rng(int(seed))
    spectrum = (generator.standard_normal(power.size) + 1j * generator.standard_normal(power.size))
    spectrum *= count / 2 * np.sqrt(power)
    return np.fft.irfft(spectrum, n=count)
