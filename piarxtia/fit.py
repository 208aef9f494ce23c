"""Model parameter fitting"""

import math
from pathlib import Path

import numpy as np

# Frequencies are scaled by this before any polynomial is formed, to keep the fits well conditioned
FREQUENCY_SCALE = 1e9
RATIONAL_PASSES = 30
REFINE_STEPS = 60
# Above this the input-referred noise is white with its rise, below it flicker adds
NOISE_SPLIT = 1e7
# A share read from a response may stray this far outside 0 to 1 before it counts as unreadable
SHARE_SLACK = 1e-3
# A step whose fit misses its points by more than this rms does not look like one
STEP_RMS = 0.05


class FitError(ValueError):
    """A response is unreadable or cannot be fitted."""


def read_table(path, columns):
    """Read a wrdata table of exactly `columns` numeric columns, with rising first column."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise FitError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if len(rows) < 8:
        raise FitError(f"{path}: {len(rows)} rows, too few to fit")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise FitError(f"{path}: the first column does not rise")
    return table


def complex_column(table, first):
    """The complex vector whose real and imaginary parts follow column first of a wrdata table."""
    return table[:, first + 1] + 1j * table[:, first + 2]


def _check_response(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 8:
        raise FitError("frequency and response must be equal vectors of at least 8 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise FitError("a frequency or response value is not finite")
    if not (np.all(freq > 0) and np.all(np.diff(freq) > 0)):
        raise FitError("frequencies must be positive and rising")
    if np.any(np.abs(response) == 0):
        raise FitError("the response is zero at some frequency")
    return freq, response


def rational_fit(freq, response, zeros, poles):
    """Fit N(s)/D(s), D(0) = 1, by Sanathanan-Koerner passes; s is j f / FREQUENCY_SCALE.

    Returns the coefficients of N and D in rising powers of s.
    """
    freq, response = _check_response(freq, response)
    s = 1j * freq / FREQUENCY_SCALE
    weight = 1 / np.abs(response)
    denominator = np.ones_like(s)
    for _ in range(RATIONAL_PASSES):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / np.abs(denominator))[:, None]
        target = response * weight / np.abs(denominator)
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        den = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(den[::-1], s)
    return numerator, den


def refine(residual, start, steps=REFINE_STEPS):
    """Levenberg-Marquardt on a real residual vector, with a numerical Jacobian."""
    x = np.asarray(start, dtype=float)
    error = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[k]))
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e12:
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        else:
            break
    return x


def log_ratio(model, reference):
    """Real residual of two complex responses: ln of the magnitude ratio and the phase difference."""
    ratio = np.log(model / reference)
    return np.concatenate([ratio.real, ratio.imag])


def pair_response(freq, f0, q):
    """1 + s/(q w0) + (s/w0)^2: two real poles for q < 0.5, a complex pair above."""
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    return 1 + s / (q * w0) + (s / w0) ** 2


def transimpedance_response(freq, tz0, fz_deg, f0_vcg, q_vcg, f0_amp, q_amp):
    """tz0 (1 + s/wz) / (pair at vcg, pair after the post-amplifier); fz_deg < 0 is a right-half-plane zero."""
    s = 2j * math.pi * np.asarray(freq)
    return tz0 * (1 + s / (2 * math.pi * fz_deg)) / (pair_response(freq, f0_vcg, q_vcg)
                                                     * pair_response(freq, f0_amp, q_amp))


def impedance_response(freq, rin, fz_in, f0_in, q_in):
    """rin (1 + s/wz) / (1 + s/(q w0) + (s/w0)^2)."""
    s = 2j * math.pi * np.asarray(freq)
    w_zero = 2 * math.pi * fz_in
    w_pair = 2 * math.pi * f0_in
    return rin * (1 + s / w_zero) / (1 + s / (q_in * w_pair) + (s / w_pair) ** 2)


def _pair(coefficients):
    """(f0, q) of 1 + a s + b s^2 with s = j f / FREQUENCY_SCALE."""
    a, b = coefficients
    if not (a > 0 and b > 0):
        raise FitError(f"the pole pair 1 + {a:.4g} s + {b:.4g} s^2 is not stable")
    return FREQUENCY_SCALE / math.sqrt(b), math.sqrt(b) / a


def _pairs(roots):
    """Split four poles into two pairs, lower pair first, as (f0, q) in Hz."""
    real = sorted((root for root in roots if abs(root.imag) <= 1e-9 * abs(root)), key=lambda root: -root.real)
    upper = [root for root in roots if root.imag > 1e-9 * abs(root)]
    groups = [(real[k], real[k + 1]) for k in range(0, len(real), 2)] + [(root, root.conjugate()) for root in upper]
    if len(groups) != 2 or any(len(group) != 2 for group in groups):
        raise FitError("the transimpedance poles do not form two pairs")
    pairs = []
    for first, second in groups:
        f0 = math.sqrt(abs(first * second))
        pairs.append((f0, f0 / -(first + second).real))
    return sorted(pairs)


def fit_transimpedance(freq, response):
    """Fit tz0, the degeneration zero and two pole pairs to a differential transimpedance.

    The lower pair holds the vcg pole and the pole of the degenerated post-amplifier, the upper one the
    post-amplifier's output and the followers. Real poles are paired from the lowest up, which is a naming rule
    only, because any split of them gives the same response.
    """
    freq, response = _check_response(freq, response)
    sign = 1.0 if response[0].real > 0 else -1.0
    response = sign * response
    numerator, den = rational_fit(freq, response, 1, 4)
    roots = np.roots(den[::-1]) * FREQUENCY_SCALE
    # Reflect an unstable pole of the linear fit into the left half plane, as vector fitting does, and let
    # the refinement move it from there
    roots = -np.abs(roots.real) + 1j * roots.imag
    if np.any(roots.real == 0):
        raise FitError("the transimpedance fit has a pole on the imaginary axis")
    if numerator[1] == 0:
        raise FitError("the transimpedance fit has no zero")
    (f0_vcg, q_vcg), (f0_amp, q_amp) = _pairs(roots)

    # Refine on log parameters, with the zero as its signed time constant in units of 1 / FREQUENCY_SCALE
    def unpack(x):
        return np.exp(x[0]), FREQUENCY_SCALE / x[1], *np.exp(x[2:])

    def residual(x):
        return log_ratio(transimpedance_response(freq, *unpack(x)), response)

    start = [math.log(abs(numerator[0])), numerator[1] / numerator[0], *np.log([f0_vcg, q_vcg, f0_amp, q_amp])]
    x = refine(residual, start)
    tz0, fz_deg, f0_vcg, q_vcg, f0_amp, q_amp = unpack(x)
    if f0_vcg > f0_amp:
        f0_vcg, q_vcg, f0_amp, q_amp = f0_amp, q_amp, f0_vcg, q_vcg
    return {"tz0": sign * tz0, "fz_deg": fz_deg, "f0_vcg": f0_vcg, "q_vcg": q_vcg, "f0_amp": f0_amp, "q_amp": q_amp}


def fit_impedance(freq, response):
    """Fit the DC input resistance, its zero and its pole pair to an input impedance."""
    freq, response = _check_response(freq, response)
    numerator, den = rational_fit(freq, response, 1, 2)
    if not (numerator[0] > 0 and numerator[1] > 0):
        raise FitError("the input impedance fit has no left-half-plane zero")
    f0, q = _pair(den[1:])
    start = np.log([numerator[0], FREQUENCY_SCALE * numerator[0] / numerator[1], f0, q])

    def residual(x):
        return log_ratio(impedance_response(freq, *np.exp(x)), response)

    rin, fz_in, f0_in, q_in = np.exp(refine(residual, start))
    return {"rin": rin, "fz_in": fz_in, "f0_in": f0_in, "q_in": q_in}


def fit_noise(freq, density, capacitance, gain, split=NOISE_SPLIT):
    """Fit in^2 = white + flicker/f^a + (2 pi f C en)^2 + eo^2/|T|^2 to an input-referred noise density.

    density is in A/sqrt(Hz) and gain is |T|, the transimpedance from the photodiode to the output, at the
    same frequencies. The white part, the rise and the output term are fitted above split, the flicker part
    to what is left below it. Returns the white current power (A^2/Hz), the flicker power at 1 Hz and its
    exponent a, the voltage power en^2 (V^2/Hz) that, across the photodiode capacitance C, gives the rise
    with frequency, and the output voltage power eo^2 (V^2/Hz) of the stages after the poles.
    """
    freq, density = _check_response(freq, density)
    _, gain = _check_response(freq, gain)
    if np.any(np.iscomplex(density)) or np.any(np.asarray(density) <= 0):
        raise FitError("a noise density must be real and positive")
    if np.any(np.iscomplex(gain)) or np.any(np.asarray(gain) <= 0):
        raise FitError("the gain must be real and positive")
    if not capacitance > 0:
        raise FitError("the photodiode capacitance must be positive")
    power = np.asarray(density, dtype=float) ** 2
    gain = np.asarray(gain, dtype=float)
    high = freq >= split
    if np.count_nonzero(high) < 6:
        raise FitError(f"fewer than six noise points above {split:g} Hz")

    # White part, rise and output term, in relative error, each non-negative
    scaled = freq[high] / FREQUENCY_SCALE
    reference = gain[high].max()
    basis = np.array([np.ones_like(scaled), scaled ** 2, (reference / gain[high]) ** 2]).T
    basis = basis / power[high, None] * power[high].mean()
    best = None
    for mask in range(1, 8):
        used = [k for k in range(3) if mask >> k & 1]
        solution = np.linalg.lstsq(basis[:, used], np.ones(len(scaled)), rcond=None)[0]
        if np.any(solution < 0):
            continue
        terms = np.zeros(3)
        terms[used] = solution
        cost = np.sum((basis @ terms - 1) ** 2)
        if best is None or cost < best[0]:
            best = (cost, terms)
    if best is None or not best[1][0] > 0:
        raise FitError("no noise fit with a positive white part")
    white, rise, output = best[1] * power[high].mean()
    rise /= FREQUENCY_SCALE ** 2
    output *= reference ** 2

    # Flicker part, a straight line in log-log through the excess below split
    excess = power - white - rise * freq ** 2 - output / gain ** 2
    low = (freq < split) & (excess > 0.1 * white)
    flicker, exponent = 0.0, 1.0
    if np.count_nonzero(low) >= 2:
        slope, intercept = np.polyfit(np.log(freq[low]), np.log(excess[low]), 1)
        flicker, exponent = math.exp(intercept), -slope
    return {"in_white": white, "in_flicker": flicker, "flicker_exponent": exponent,
            "en_white": rise / (2 * math.pi * capacitance) ** 2, "eo_white": output}


def noise_density(freq, in_white, in_flicker, flicker_exponent, en_white, eo_white, capacitance, gain):
    """Input-referred noise density in A/sqrt(Hz) of the fitted terms, with gain |T| at freq."""
    freq = np.asarray(freq, dtype=float)
    return np.sqrt(in_white + in_flicker * freq ** -flicker_exponent
                   + en_white * (2 * math.pi * freq * capacitance) ** 2 + eo_white / np.asarray(gain) ** 2)


def corner_frequency(freq, response, drop_db=3.0):
    """Last frequency where |response| falls through its first value less drop_db, interpolated in log f."""
    freq, response = _check_response(freq, response)
    level = 20 * np.log10(np.abs(response))
    edge = level[0] - drop_db
    crossings = np.nonzero((level[:-1] >= edge) & (level[1:] < edge))[0]
    if len(crossings) == 0:
        raise FitError(f"the response does not fall by {drop_db:g} dB in the range")
    k = crossings[-1]
    fraction = (level[k] - edge) / (level[k] - level[k + 1])
    return float(10 ** (math.log10(freq[k]) + fraction * math.log10(freq[k + 1] / freq[k])))


def low_corner(freq, response):
    """Last frequency where |response| rises through half the power of its top frequency.

    The top of the run stands for the pass band, so the run must reach past any peaking above the corner.
    Between the two points about the corner, ln(1/h^2 - 1) of the share h of the top is interpolated in ln f,
    which is exact for one pole.
    """
    freq, response = _check_response(freq, response)
    share = np.abs(response) / np.abs(response[-1])
    half = math.sqrt(0.5)
    if not share[0] < half:
        raise FitError("the response does not rise by 3 dB to its top frequency, so it has no low corner")
    k = np.nonzero((share[:-1] < half) & (share[1:] >= half))[0][-1]
    if share[k + 1] < 1:
        straight = np.log(1 / share[k:k + 2] ** 2 - 1)
        fraction = straight[0] / (straight[0] - straight[1])
    else:
        fraction = (half - share[k]) / (share[k + 1] - share[k])
    return float(10 ** (math.log10(freq[k]) + fraction * math.log10(freq[k + 1] / freq[k])))


def read_echo(text, tag, columns):
    """The numbers of every line `tag v1 v2 ...` in ngspice's output, as rows of exactly `columns` values."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise FitError(f"{tag}: {len(fields) - 1} values in {line.strip()!r}, expected {columns}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise FitError(f"{tag}: not a number in {line.strip()!r}") from None
    if not rows:
        raise FitError(f"no {tag} line in the output")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{tag}: a value is not finite")
    return table


def step(level, middle, width):
    """Logistic step from 0 to 1 as level rises through middle, over a width."""
    return 0.5 * (1 + np.tanh((np.asarray(level, dtype=float) - middle) / (2 * width)))


def fit_step(level, share):
    """Fit step to shares read at rising levels, and return {"middle": ..., "width": ...} in the levels' unit."""
    level, share = (np.asarray(values, dtype=float) for values in (level, share))
    if level.ndim != 1 or level.shape != share.shape or len(level) < 4:
        raise FitError("levels and shares must be equal vectors of at least 4 points")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(share))):
        raise FitError("a level or share is not finite")
    if not np.all(np.diff(level) > 0):
        raise FitError("the levels must rise")
    if np.any(share < -SHARE_SLACK) or np.any(share > 1 + SHARE_SLACK):
        raise FitError(f"a share lies outside 0 to 1: {share.min():.4g} to {share.max():.4g}")

    # Start from the last rise through one half, which needs points on both sides of it
    rises = np.nonzero((share[:-1] < 0.5) & (share[1:] >= 0.5))[0]
    if len(rises) == 0 or np.count_nonzero(share > 0.5) < 2 or np.count_nonzero(share < 0.5) < 2:
        raise FitError("the shares do not rise through one half with two points on each side")
    k = rises[-1]
    middle = level[k] + (0.5 - share[k]) / (share[k + 1] - share[k]) * (level[k + 1] - level[k])
    start = [middle, math.log((level[k + 1] - level[k]) / 4)]

    def residual(x):
        return step(level, x[0], math.exp(x[1])) - share

    x = refine(residual, start)
    rms = math.sqrt(float(np.mean(residual(x) ** 2)))
    if not (np.all(np.isfinite(x)) and rms <= STEP_RMS):
        raise FitError(f"the shares do not follow a step: rms {rms:.3g} after the fit")
    return {"middle": float(x[0]), "width": math.exp(x[1])}


def switch_share(tz, tz_closed, tz_open):
    """Share of a trim branch's conductance that its switch removes, from the transimpedance at a pin level.

    tz_closed and tz_open are the readings with the pin at 0 and at vdd; the load conductance is linear in it.
    """
    tz = np.asarray(tz, dtype=float)
    if not (np.all(np.isfinite(tz)) and np.all(tz > 0) and 0 < tz_closed and math.isfinite(tz_open)):
        raise FitError("a transimpedance is not finite and positive")
    if not tz_open > tz_closed:
        raise FitError(f"opening the switches does not raise the transimpedance ({tz_closed:.6g} to {tz_open:.6g} Ohm)")
    return (1 / tz_closed - 1 / tz) / (1 / tz_closed - 1 / tz_open)


def code_span(tz_closed, tz_open, code_closed, code_open):
    """The span S of the load law G = Gmax (1 - code / S) that gives the two readings at their codes."""
    if not (math.isfinite(tz_closed) and math.isfinite(tz_open) and 0 < tz_closed < tz_open):
        raise FitError(f"the transimpedance does not rise from {tz_closed:.6g} to {tz_open:.6g} Ohm")
    if not 0 <= code_closed < code_open:
        raise FitError(f"codes {code_closed} and {code_open} are not a rising pair")
    ratio = tz_closed / tz_open
    return (code_open - ratio * code_closed) / (1 - ratio)


def removed_share(volts, held, released):
    """Share of the DC output that the offset loop removes: 0 at the held reading, 1 at the released one."""
    volts = np.asarray(volts, dtype=float)
    if not (np.all(np.isfinite(volts)) and math.isfinite(held) and math.isfinite(released)):
        raise FitError("an output reading is not finite")
    if not abs(held - released) > 1e-3 * abs(held):
        raise FitError(f"the loop removes nothing: {held * 1e3:.4g} mV held, {released * 1e3:.4g} mV released")
    return (held - volts) / (held - released)


def largest_error_db(freq, model, reference, stop):
    """Largest |20 log10 |model / reference|| at the frequencies up to stop."""
    freq, model = _check_response(freq, model)
    _, reference = _check_response(freq, reference)
    inside = freq <= stop
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two frequencies up to {stop:g} Hz")
    return float(np.max(np.abs(20 * np.log10(np.abs(model[inside] / reference[inside])))))


def band_rms(freq, density, band):
    """rms of a noise density over band (low, high), by the trapezoid rule on its square."""
    freq, density = _check_response(freq, density)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two noise points from {band[0]:g} to {band[1]:g} Hz")
    power = np.abs(density[inside]) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq[inside]))))
