"""Model fitting tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from piarxtia import fit

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(6, math.log10(3e9), 60)

# Networks like the core at the typical corner, at a low-resistor corner (the lower pair two real poles near the
# zero) and with a right-half-plane zero
TYPICAL = {"tz0": 985.0, "fz_deg": 14e9, "f0_vcg": 2.4e9, "q_vcg": 0.62, "f0_amp": 7.0e9, "q_amp": 1.06}
LOW_RES = {"tz0": 1018.0, "fz_deg": 0.72e9, "f0_vcg": 1.12e9, "q_vcg": 0.43, "f0_amp": 5.6e9, "q_amp": 0.77}
RIGHT_ZERO = {"tz0": 800.0, "fz_deg": -9e9, "f0_vcg": 1.5e9, "q_vcg": 0.7, "f0_amp": 5e9, "q_amp": 0.9}
INPUT = {"rin": 92.5, "fz_in": 1.5e9, "f0_in": 4.2e9, "q_in": 0.29}


def close(found, expected, tolerance):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=tolerance), name


@pytest.mark.parametrize("network", [TYPICAL, LOW_RES, RIGHT_ZERO])
def test_transimpedance_recovered(network):
    found = fit.fit_transimpedance(FREQ, fit.transimpedance_response(FREQ, **network))
    close(found, network, 1e-3)


def test_transimpedance_sign_kept():
    response = -fit.transimpedance_response(FREQ, **TYPICAL)
    assert fit.fit_transimpedance(FREQ, response)["tz0"] == pytest.approx(-TYPICAL["tz0"], rel=1e-3)


def test_pairs_are_not_swapped():
    found = fit.fit_transimpedance(FREQ, fit.transimpedance_response(FREQ, **LOW_RES))
    assert found["f0_vcg"] < 2e9 < found["f0_amp"]
    assert found["q_vcg"] < 0.5 < found["q_amp"]


def test_zero_sign_kept():
    found = fit.fit_transimpedance(FREQ, fit.transimpedance_response(FREQ, **RIGHT_ZERO))
    assert found["fz_deg"] < 0


def test_transimpedance_with_noise_on_the_data():
    generator = np.random.default_rng(7)
    response = fit.transimpedance_response(FREQ, **TYPICAL)
    response = response * (1 + 1e-3 * generator.standard_normal(len(FREQ)))
    found = fit.fit_transimpedance(FREQ, response)
    assert found["tz0"] == pytest.approx(TYPICAL["tz0"], rel=2e-3)
    error = fit.largest_error_db(FREQ, fit.transimpedance_response(FREQ, **found), response, 2e9)
    assert error < 0.05


def test_impedance_recovered():
    found = fit.fit_impedance(FREQ, fit.impedance_response(FREQ, **INPUT))
    close(found, INPUT, 1e-3)


def test_noise_recovered():
    capacitance = 0.1e-12
    freq = np.logspace(4, 10, 100)
    gain = np.abs(fit.transimpedance_response(freq, **TYPICAL))
    terms = {"in_white": 1.3e-22, "in_flicker": 3e-16, "flicker_exponent": 0.9, "en_white": 3.4e-17,
             "eo_white": 7e-18}
    density = fit.noise_density(freq, capacitance=capacitance, gain=gain, **terms)
    found = fit.fit_noise(freq, density, capacitance, gain)
    close(found, terms, 2e-2)


def test_noise_terms_not_swapped():
    # The rise alone must not be read as the output term, nor the other way round
    capacitance = 0.1e-12
    freq = np.logspace(4, 10, 100)
    gain = np.abs(fit.transimpedance_response(freq, **TYPICAL))
    rise = fit.noise_density(freq, 1e-22, 0, 1, 5e-17, 0, capacitance, gain)
    output = fit.noise_density(freq, 1e-22, 0, 1, 0, 5e-18, capacitance, gain)
    found_rise = fit.fit_noise(freq, rise, capacitance, gain)
    found_output = fit.fit_noise(freq, output, capacitance, gain)
    assert found_rise["en_white"] == pytest.approx(5e-17, rel=1e-3) and found_rise["eo_white"] < 1e-21
    assert found_output["eo_white"] == pytest.approx(5e-18, rel=1e-3) and found_output["en_white"] < 1e-21


def test_white_noise_alone():
    freq = np.logspace(4, 10, 60)
    gain = np.abs(fit.transimpedance_response(freq, **TYPICAL))
    found = fit.fit_noise(freq, np.full(len(freq), 11e-12), 0.1e-12, gain)
    assert math.sqrt(found["in_white"]) == pytest.approx(11e-12, rel=1e-6)
    assert found["in_flicker"] == 0 and found["en_white"] < 1e-25 and found["eo_white"] < 1e-25


def test_noise_refuses_bad_gain():
    freq = np.logspace(4, 9, 40)
    with pytest.raises(fit.FitError):
        fit.fit_noise(freq, np.full(len(freq), 11e-12), 0.1e-12, np.zeros(len(freq)))
    with pytest.raises(fit.FitError):
        fit.fit_noise(freq, np.full(len(freq), 11e-12), 0.1e-12, np.ones(len(freq) - 1))


def test_corner_frequency_of_one_pole():
    response = 1000 / (1 + 1j * FREQ / 1e9)
    assert fit.corner_frequency(FREQ, response) == pytest.approx(1e9, rel=5e-3)


def test_corner_frequency_needs_the_fall():
    with pytest.raises(fit.FitError):
        fit.corner_frequency(FREQ, np.full(len(FREQ), 1000.0 + 0j))


def test_largest_error_both_ways():
    reference = fit.transimpedance_response(FREQ, **TYPICAL)
    high = reference * 10 ** (0.3 / 20)
    low = reference * 10 ** (-0.2 / 20)
    assert fit.largest_error_db(FREQ, high, reference, 1e9) == pytest.approx(0.3, abs=1e-9)
    assert fit.largest_error_db(FREQ, low, reference, 1e9) == pytest.approx(0.2, abs=1e-9)
    assert fit.largest_error_db(FREQ, reference, low, 1e9) == pytest.approx(0.2, abs=1e-9)


def test_largest_error_only_up_to_stop():
    reference = fit.transimpedance_response(FREQ, **TYPICAL)
    model = reference.copy()
    model[FREQ > 1e9] *= 2
    assert fit.largest_error_db(FREQ, model, reference, 1e9) == pytest.approx(0, abs=1e-12)


def test_read_table_plain():
    table = fit.read_table(CASES / "fit_plain.txt", 3)
    assert table.shape == (12, 3) and table[0, 1] == 980


@pytest.mark.parametrize("name", ["fit_columns.txt", "fit_text.txt", "fit_nan.txt", "fit_order.txt",
                                  "missing.txt", "wrdata_empty.txt"])
def test_read_table_garbled(name):
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / name, 3)


def test_read_table_wrong_width():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "fit_plain.txt", 9)


@pytest.mark.parametrize("mangle", ["nan", "zero", "short", "falling"])
def test_fit_refuses_bad_data(mangle):
    freq = FREQ.copy()
    response = fit.transimpedance_response(FREQ, **TYPICAL)
    if mangle == "nan":
        response[10] = np.nan
    elif mangle == "zero":
        response[10] = 0
    elif mangle == "short":
        freq, response = freq[:5], response[:5]
    else:
        freq = freq[::-1]
    with pytest.raises(fit.FitError):
        fit.fit_transimpedance(freq, response)


def test_band_rms_of_a_flat_density():
    freq = np.logspace(3, 10, 141)
    rms = fit.band_rms(freq, np.full(len(freq), 10e-12), (1e4, 1e9))
    assert rms == pytest.approx(10e-12 * math.sqrt(1e9 - 1e4), rel=1e-9)


def test_band_rms_of_a_rising_density():
    # The power of a density rising as f integrates to f^3 / 3
    freq = np.linspace(1e6, 1e9, 2001)
    rms = fit.band_rms(freq, 1e-20 * freq, (1e6, 1e9))
    assert rms == pytest.approx(1e-20 * math.sqrt((1e27 - 1e18) / 3), rel=1e-3)


def test_band_rms_needs_points_in_the_band():
    with pytest.raises(fit.FitError):
        fit.band_rms(FREQ, np.full(len(FREQ), 1e-12), (1e12, 2e12))
