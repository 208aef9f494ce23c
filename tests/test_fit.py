"""Model fitting tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from piarxtia import fit

ROOT = Path(__file__).resolve().parent.parent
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


# Offset loop's low corner

LOW_FREQ = np.logspace(2, 7, 101)


def high_pass(corner, gain=1000.0):
    s = 1j * LOW_FREQ / corner
    return gain * s / (1 + s)


@pytest.mark.parametrize("corner", [19e3, 38e3, 12e3])
def test_low_corner_of_one_pole(corner):
    assert fit.low_corner(LOW_FREQ, high_pass(corner)) == pytest.approx(corner, rel=1e-4)


def test_low_corner_ignores_gain_and_sign():
    assert fit.low_corner(LOW_FREQ, high_pass(19e3, -50.0)) == pytest.approx(19e3, rel=1e-4)


def test_low_corner_with_peaking_above_it():
    # A bump of 0.46 dB near 180 kHz, as the transistors show, must leave the corner within a few percent
    bump = 1 + 0.055 / (1 + ((np.log(LOW_FREQ) - math.log(1.8e5)) / 0.8) ** 2)
    assert fit.low_corner(LOW_FREQ, high_pass(19e3) * bump) == pytest.approx(19e3, rel=0.05)


@pytest.mark.parametrize("response", [
    1000 / (1 + 1j * LOW_FREQ / 19e3),
    np.full(LOW_FREQ.size, 1000.0 + 0j),
])
def test_low_corner_needs_a_rise(response):
    with pytest.raises(fit.FitError):
        fit.low_corner(LOW_FREQ, response)


@pytest.mark.parametrize("mangle", ["nan", "falling", "short"])
def test_low_corner_refuses_bad_data(mangle):
    freq, response = LOW_FREQ.copy(), high_pass(19e3)
    if mangle == "nan":
        response[40] = np.nan
    elif mangle == "falling":
        freq = freq[::-1]
    else:
        freq, response = freq[:5], response[:5]
    with pytest.raises(fit.FitError):
        fit.low_corner(freq, response)


# Sweep lines in ngspice's output

def test_read_echo_plain():
    text = (CASES / "echo_plain.txt").read_text()
    pins = fit.read_echo(text, "pin_sweep", 2)
    assert pins.tolist() == [[1.8, 992.391], [1.45, 992.261], [0.0, 737.621]]
    assert fit.read_echo(text, "enable_sweep", 2)[1, 1] == pytest.approx(0.000268834)


@pytest.mark.parametrize("name", ["echo_columns.txt", "echo_text.txt", "echo_nan.txt"])
def test_read_echo_garbled(name):
    with pytest.raises(fit.FitError):
        fit.read_echo((CASES / name).read_text(), "pin_sweep", 2)


def test_read_echo_needs_its_lines():
    with pytest.raises(fit.FitError):
        fit.read_echo((CASES / "echo_plain.txt").read_text(), "other_sweep", 2)
    with pytest.raises(fit.FitError):
        fit.read_echo((CASES / "echo_plain.txt").read_text(), "pin_sweep", 3)


# Pin thresholds

PIN_LEVELS = np.round(np.arange(0.35, 1.46, 0.1), 2)


@pytest.mark.parametrize("middle, width", [(0.87, 0.076), (0.87, 0.152), (1.2, 0.0275)])
def test_step_recovered(middle, width):
    found = fit.fit_step(PIN_LEVELS, fit.step(PIN_LEVELS, middle, width))
    assert found["middle"] == pytest.approx(middle, rel=1e-4)
    assert found["width"] == pytest.approx(width, rel=1e-3)


def test_sharp_step_between_two_levels():
    levels = np.round(np.arange(0.684, 1.117, 0.018), 3)
    found = fit.fit_step(levels, fit.step(levels, 0.856, 0.00275))
    assert found["middle"] == pytest.approx(0.856, abs=1e-4)
    assert found["width"] == pytest.approx(0.00275, rel=1e-2)


def test_step_must_rise():
    with pytest.raises(fit.FitError):
        fit.fit_step(PIN_LEVELS, fit.step(PIN_LEVELS, 0.87, 0.076)[::-1])


@pytest.mark.parametrize("share", [
    np.ones(PIN_LEVELS.size),
    fit.step(PIN_LEVELS, 0.2, 0.05),
    np.where(np.arange(PIN_LEVELS.size) % 2, 0.9, 0.1),
    np.append(fit.step(PIN_LEVELS[:-1], 0.87, 0.076), 1.5),
    np.append(fit.step(PIN_LEVELS[:-1], 0.87, 0.076), np.nan),
])
def test_step_refuses(share):
    with pytest.raises(fit.FitError):
        fit.fit_step(PIN_LEVELS, share)


def test_step_needs_rising_levels():
    with pytest.raises(fit.FitError):
        fit.fit_step(PIN_LEVELS[::-1], fit.step(PIN_LEVELS, 0.87, 0.076))


def test_switch_share_of_known_conductances():
    closed, opened = 737.6, 992.4
    half = 2 / (1 / closed + 1 / opened)
    shares = fit.switch_share([closed, half, opened], closed, opened)
    assert shares == pytest.approx([0, 0.5, 1])


@pytest.mark.parametrize("tz, closed, opened", [([900.0], 992.4, 737.6), ([900.0], 800.0, 800.0),
                                                ([0.0], 737.6, 992.4), ([np.nan], 737.6, 992.4)])
def test_switch_share_refuses(tz, closed, opened):
    with pytest.raises(fit.FitError):
        fit.switch_share(tz, closed, opened)


def test_code_span_of_the_load_law():
    def tz(code, span):
        return 1000 / (1 - code / span)

    assert fit.code_span(tz(0, 30), tz(8, 30), 0, 8) == pytest.approx(30)
    assert fit.code_span(tz(0, 31.2), tz(13, 31.2), 0, 13) == pytest.approx(31.2)
    assert fit.code_span(tz(4, 60), tz(12, 60), 4, 12) == pytest.approx(60)


@pytest.mark.parametrize("closed, opened, codes", [(1000.0, 800.0, (0, 8)), (800.0, 1000.0, (8, 0)),
                                                   (800.0, float("nan"), (0, 8)), (0.0, 1000.0, (0, 8))])
def test_code_span_refuses(closed, opened, codes):
    with pytest.raises(fit.FitError):
        fit.code_span(closed, opened, *codes)


def test_removed_share_both_ends():
    held, released = 37.22e-3, 0.27e-3
    shares = fit.removed_share([held, (held + released) / 2, released], held, released)
    assert shares == pytest.approx([0, 0.5, 1])
    assert fit.removed_share([-held / 2 - released / 2], -held, -released) == pytest.approx([0.5])
    assert fit.removed_share([released], held, released) != pytest.approx(fit.removed_share([released], released, held))


@pytest.mark.parametrize("volts, held, released", [([1e-3], 37e-3, 37e-3), ([np.nan], 37e-3, 0.3e-3),
                                                   ([1e-3], float("inf"), 0.3e-3)])
def test_removed_share_refuses(volts, held, released):
    with pytest.raises(fit.FitError):
        fit.removed_share(volts, held, released)


# The model bench's sweeps

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = model_bench()
DECK = "* deck\n.control\nop\n.endc\n.end\n"


@pytest.mark.parametrize("code, pins", [(8, ["vt3"]), (13, ["vt3", "vt2", "vt0"]), (4, ["vt2"]), (0, ["vt3"])])
def test_sweeps_step_the_pins_that_are_one(code, pins):
    lines = BENCH.sweep_commands(code, 1.8, 0.0)
    stepped = sorted({line.split()[1] for line in lines if line.startswith("alter vt")})
    assert stepped == sorted(pins)
    # Each stepped pin goes back to its level at the code
    for pin in pins:
        last = [line for line in lines if line.startswith(f"alter {pin} ")][-1]
        assert last == f"alter {pin} dc = {1.8 if BENCH.PIN_WEIGHTS[pin] & code else 0:g}"


def test_sweeps_go_before_the_end_of_control():
    text = BENCH.with_sweeps(DECK, 8, 1.8, 0.0)
    assert text.index("pin_sweep") < text.index(".endc") < text.index(".end\n")
    assert text.count(".endc") == 1


@pytest.mark.parametrize("deck", [DECK.replace(".endc\n", ""), DECK.replace(".endc\n", ".endc\n.endc\n")])
def test_sweeps_need_one_end_of_control(deck):
    with pytest.raises(BENCH.BenchError):
        BENCH.with_sweeps(deck, 8, 1.8, 0.0)


def sweep_output(vdd, tz, removed):
    lines = [f"pin_sweep {level:.6g} {tz(level):.9g}" for level in BENCH.pin_levels(vdd)]
    lines += [f"enable_sweep {level:.6g} {40e-3 * (1 - removed(level)):.9g}" for level in BENCH.enable_levels(vdd)]
    return "\n".join(lines)


def test_sweeps_give_back_the_thresholds():
    vdd, closed, opened = 1.8, 737.6, 992.4

    def tz(level):
        share = fit.step(level, vdd - 0.93, 0.076)
        return 1 / (1 / closed - share * (1 / closed - 1 / opened))

    def removed(level):
        return fit.step(level, 0.856, 0.01)

    pins, enable = BENCH.read_sweeps(sweep_output(vdd, tz, removed), vdd, "test")
    switch = fit.fit_step(*BENCH.pin_shares(pins, vdd))
    release = fit.fit_step(*BENCH.enable_shares(enable, vdd))
    assert vdd - switch["middle"] == pytest.approx(0.93, rel=1e-3)
    assert release["middle"] == pytest.approx(0.856, rel=1e-3)


def test_sweeps_must_run_at_their_levels():
    output = sweep_output(1.8, lambda level: 900.0, lambda level: 0.5)
    with pytest.raises(BENCH.BenchError):
        BENCH.read_sweeps(output, 1.62, "test")
    shortened = "\n".join(line for line in output.splitlines() if not line.startswith("pin_sweep 0 "))
    with pytest.raises(BENCH.BenchError):
        BENCH.read_sweeps(shortened, 1.8, "test")
