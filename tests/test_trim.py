"""Load trim tests"""

import math

import pytest

from piarxtia import trim
from piarxtia.trim import TrimError

OFFSET_V = 0.012

# The closed offset loop leaves this much of the offset and of the slope
LOOP_GAIN = 150

# Compress the gain by 1 % at the trim currents. The two-point slope of
# v = I R (1 + COMPRESSION I) is R (1 + COMPRESSION (10 uA + 40 uA)).
COMPRESSION = -200.0
SLOPE_FACTOR = 1 + COMPRESSION * 50e-6


def table_ratio(code):
    return (1 - 8 / 30) / (1 - code / 30)


def network(r8):
    """Known-answer load whose default code has the transimpedance r8 at zero current."""

    def measure(code, current, dcoc_en):
        volts = OFFSET_V + current * r8 * table_ratio(code) * (1 + COMPRESSION * current)
        return volts / (1 + LOOP_GAIN) if dcoc_en else volts

    return measure


def network_for_code(code):
    """Network that reads exactly 60 dBOhm at code."""
    return network(1000 / (SLOPE_FACTOR * table_ratio(code)))


def network_for_default(tz_default_dbohm):
    return network(10 ** (tz_default_dbohm / 20) / SLOPE_FACTOR)


def table_network(figures_dbohm, calls=None):
    """Linear network that reads figures_dbohm[code] and logs the codes it is asked for."""

    def measure(code, current, dcoc_en):
        if calls is not None:
            calls.append(code)
        volts = OFFSET_V + current * 10 ** (figures_dbohm[code] / 20)
        return volts / (1 + LOOP_GAIN) if dcoc_en else volts

    return measure


def nominal_figures(tz_default_dbohm, **changes):
    figures = {code: tz_default_dbohm + 20 * math.log10(table_ratio(code)) for code in range(16)}
    for name, value in changes.items():
        figures[int(name.removeprefix("code"))] = value
    return figures


def measured_codes(calls):
    return sorted(set(calls))


def test_constants():
    print("checking trim constants")
    assert trim.DEFAULT_CODE == 8
    assert trim.TARGET_DBOHM == 60.0
    assert trim.TRIM_CURRENTS == (10e-6, 40e-6)
    assert trim.WINDOW_DBOHM == (56.5, 62.8)
    assert list(trim.CODES) == list(range(16))


@pytest.mark.parametrize(
    "code, expected_db",
    [(0, -2.694), (7, -0.386), (8, 0.0), (9, 0.404), (15, 3.327)],
)
def test_ratio_table(code, expected_db):
    value = 20 * math.log10(trim.ratio(code))
    print(f"code {code}: {value:+.3f} dB")
    assert value == pytest.approx(expected_db, abs=1e-3)


def test_ratio_rises_with_code():
    values = [trim.ratio(code) for code in range(16)]
    print("ratios", " ".join(f"{value:.3f}" for value in values))
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize(
    "code_a, code_b, expected_db",
    [(0, 1, 0.294), (1, 0, 0.294), (7, 8, 0.386), (8, 9, 0.404), (14, 15, 0.561), (15, 14, 0.561)],
)
def test_nominal_step(code_a, code_b, expected_db):
    step = trim.nominal_step_db(code_a, code_b)
    print(f"step {code_a} to {code_b}: {step:.3f} dB")
    assert step == pytest.approx(expected_db, abs=1e-3)


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8", None])
def test_bad_code_raises(code):
    print(f"code {code!r} must be refused")
    with pytest.raises(TrimError):
        trim.ratio(code)
    with pytest.raises(TrimError):
        trim.transimpedance(network_for_code(8), code)


@pytest.mark.parametrize(
    "tz_default, expected",
    [(60.0, 8), (60.1, 8), (61.0, 5), (62.69, 0), (63.5, 0), (56.67, 15), (55.0, 15)],
)
def test_predict_code(tz_default, expected):
    code = trim.predict_code(tz_default)
    print(f"default {tz_default} dBOhm predicts code {code}")
    assert code == expected


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "60"])
def test_predict_code_refuses_garbage(value):
    with pytest.raises(TrimError):
        trim.predict_code(value)


def test_transimpedance_ignores_offset():
    ohm = trim.transimpedance(table_network({3: 20 * math.log10(1234.5)}), 3)
    print(f"code 3 reads {ohm:.4f} Ohm")
    assert ohm == pytest.approx(1234.5, rel=1e-9)


@pytest.mark.parametrize("code", range(16))
def test_known_answer_code(code):
    result = trim.trim(network_for_code(code))
    print(f"target code {code}: default {result.tz_default_dbohm:.3f} dBOhm, trimmed to {result.code}")
    assert result.code == code
    assert result.predicted_code == code
    assert result.tz_trimmed_dbohm == pytest.approx(60.0, abs=1e-9)
    assert result.tz_default_dbohm == pytest.approx(60.0 - 20 * math.log10(table_ratio(code)), abs=1e-9)


def test_readings_are_reported():
    result = trim.trim(network_for_code(11))
    print("readings", [(reading.code, reading.current) for reading in result.readings])
    first = result.readings[0]
    assert (first.code, first.current) == (8, 10e-6)
    expected = OFFSET_V + 10e-6 * 1000 / (SLOPE_FACTOR * table_ratio(11)) * table_ratio(8) * (1 + COMPRESSION * 10e-6)
    assert first.volts == pytest.approx(expected, rel=1e-12)
    assert [(reading.code, reading.current) for reading in result.readings[:2]] == [(8, 10e-6), (8, 40e-6)]
    assert {reading.code for reading in result.readings} == set(result.figures_dbohm)
    assert result.figures_dbohm[11] == result.tz_trimmed_dbohm


def test_between_codes():
    # Place the target 0.1 dB above code 11
    figures = nominal_figures(60.1 - 20 * math.log10(table_ratio(11)))
    result = trim.trim(table_network(figures))
    print(f"trimmed to {result.code} at {result.tz_trimmed_dbohm:.3f} dBOhm")
    assert result.code == 11
    assert result.tz_trimmed_dbohm == pytest.approx(60.1, abs=1e-9)


# Deliberately wrong arithmetic shows that the known-answer network catches it


def test_slope_over_half_the_current_is_caught(monkeypatch):
    monkeypatch.setattr(trim, "_slope", lambda low, high: (high - low) / 15e-6)
    print("slope over 15 uA: code 8 part must be refused, code 15 part lands on code 0")
    with pytest.raises(TrimError):
        trim.trim(network_for_code(8))
    assert trim.trim(network_for_code(15)).code == 0
    monkeypatch.undo()
    assert trim.trim(network_for_code(15)).code == 15


def test_halved_reading_in_procedure_is_caught(monkeypatch):
    monkeypatch.setattr(trim, "_slope", lambda low, high: (high / 2 - low / 2) / 30e-6)
    print("halved readings: code 8 part must be refused, code 0 part lands on code 15")
    with pytest.raises(TrimError):
        trim.trim(network_for_code(8))
    assert trim.trim(network_for_code(0)).code == 15
    monkeypatch.undo()
    assert trim.trim(network_for_code(0)).code == 0


def test_sign_error_in_slope_is_caught(monkeypatch):
    monkeypatch.setattr(trim, "_slope", lambda low, high: (low - high) / 30e-6)
    print("reversed slope must be refused")
    with pytest.raises(TrimError, match="not positive"):
        trim.trim(network_for_code(8))
    monkeypatch.undo()
    assert trim.trim(network_for_code(8)).code == 8


def test_inverted_table_is_caught(monkeypatch):
    original = trim.ratio
    monkeypatch.setattr(trim, "ratio", lambda code: 1 / original(code))
    print("inverted load table must not trim a code 3 part")
    with pytest.raises(TrimError):
        trim.trim(network_for_code(3))
    monkeypatch.undo()
    assert trim.trim(network_for_code(3)).code == 3


# Readings that must be refused


def scaled(measure, factor):
    return lambda code, current, dcoc_en: factor * measure(code, current, dcoc_en)


@pytest.mark.parametrize("factor, message", [(0.5, "window"), (2.0, "window"), (-1.0, "not positive")])
def test_scaled_readings_raise(factor, message):
    print(f"readings scaled by {factor} must be refused")
    with pytest.raises(TrimError, match=message):
        trim.trim(scaled(network_for_code(8), factor))


def test_swapped_outputs_raise():
    measure = network_for_code(8)
    with pytest.raises(TrimError, match="not positive"):
        trim.trim(lambda code, current, dcoc_en: OFFSET_V - (measure(code, current, dcoc_en) - OFFSET_V))


def test_flat_output_raises():
    with pytest.raises(TrimError, match="not positive"):
        trim.trim(lambda code, current, dcoc_en: 0.2)


BAD_VALUES = [float("nan"), float("inf"), float("-inf"), None, "0.05", True]


@pytest.mark.parametrize("bad", BAD_VALUES, ids=repr)
@pytest.mark.parametrize("where", [(8, 10e-6), (8, 40e-6), (11, 40e-6)])
def test_bad_reading_raises(bad, where):
    measure = network_for_code(11)

    def corrupted(code, current, dcoc_en):
        return bad if (code, current) == where else measure(code, current, dcoc_en)

    print(f"reading {bad!r} at code {where[0]}, {where[1] * 1e6:g} uA must be refused")
    with pytest.raises(TrimError, match="reading"):
        trim.trim(corrupted)


def test_bad_reading_in_transimpedance_raises():
    with pytest.raises(TrimError):
        trim.transimpedance(lambda code, current, dcoc_en: None, 8)


@pytest.mark.parametrize("tz_default", [56.4, 62.9, 50.0, 70.0])
def test_default_outside_window_raises(tz_default):
    print(f"default {tz_default} dBOhm must be refused")
    with pytest.raises(TrimError, match="window"):
        trim.trim(network_for_default(tz_default))


@pytest.mark.parametrize("tz_default, expected", [(56.6, 15), (62.7, 0)])
def test_default_inside_window_edges(tz_default, expected):
    result = trim.trim(network_for_default(tz_default))
    print(f"default {tz_default} dBOhm trims to code {result.code}")
    assert result.code == expected


# Neighbour step


@pytest.mark.parametrize(
    "tz_default, changes, expected, expected_codes",
    [
        # above target, lower neighbour closer (0.10 against 0.15 dB)
        (60.15, {"code7": 59.90}, 7, [7, 8]),
        # above target, lower neighbour farther (0.20 against 0.15 dB)
        (60.15, {"code7": 59.80}, 8, [7, 8]),
        # above target, lower neighbour closer on the same side
        (60.15, {"code7": 60.05}, 7, [7, 8]),
        # below target, upper neighbour closer (0.10 against 0.15 dB)
        (59.85, {"code9": 60.10}, 9, [8, 9]),
        # below target, upper neighbour farther (0.20 against 0.15 dB)
        (59.85, {"code9": 60.20}, 8, [8, 9]),
        # predicted code 5 below target, code 6 closer
        (61.0, {"code6": 60.05}, 6, [5, 6, 8]),
        # predicted code 5 below target, code 6 as the table says
        (61.0, {}, 5, [5, 6, 8]),
    ],
)
def test_neighbour_step(tz_default, changes, expected, expected_codes):
    calls = []
    result = trim.trim(table_network(nominal_figures(tz_default, **changes), calls))
    print(f"predicted {result.predicted_code}, kept {result.code}, measured {measured_codes(calls)}")
    assert result.code == expected
    assert measured_codes(calls) == expected_codes
    assert result.tz_trimmed_dbohm == pytest.approx(result.figures_dbohm[expected])


def test_no_neighbour_below_code_0():
    calls = []
    result = trim.trim(table_network(nominal_figures(62.8), calls))
    print(f"code {result.code} reads {result.tz_trimmed_dbohm:.3f} dBOhm, measured {measured_codes(calls)}")
    assert result.code == 0
    assert result.tz_trimmed_dbohm > 60.0
    assert measured_codes(calls) == [0, 8]


def test_no_neighbour_above_code_15():
    calls = []
    result = trim.trim(table_network(nominal_figures(56.5), calls))
    print(f"code {result.code} reads {result.tz_trimmed_dbohm:.3f} dBOhm, measured {measured_codes(calls)}")
    assert result.code == 15
    assert result.tz_trimmed_dbohm < 60.0
    assert measured_codes(calls) == [8, 15]


# Final figure check


def test_shallow_curve_raises():
    # The part moves half as far per code as the table says
    figures = {code: 62.0 + 10 * math.log10(table_ratio(code)) for code in range(16)}
    print("half-slope part must be refused")
    with pytest.raises(TrimError, match="from target"):
        trim.trim(table_network(figures))


STEP_4_5 = 20 * math.log10(26 / 25)
STEP_5_6 = 20 * math.log10(25 / 24)
STEP_0_1 = 20 * math.log10(30 / 29)
STEP_14_15 = 20 * math.log10(16 / 15)


@pytest.mark.parametrize(
    "tz_default, changes, code, side, limit",
    [
        # code 5 above target is judged on the 4 to 5 step
        (61.0, {"code4": 59.3}, 5, 1, STEP_4_5 / 2 + 0.1),
        # code 5 below target is judged on the 5 to 6 step
        (61.0, {"code6": 60.7}, 5, -1, STEP_5_6 / 2 + 0.1),
        # code 0 above target has no lower neighbour
        (62.8, {}, 0, 1, STEP_0_1 / 2 + 0.1),
        # code 15 below target has no upper neighbour
        (56.5, {}, 15, -1, STEP_14_15 / 2 + 0.1),
    ],
)
@pytest.mark.parametrize("margin, passes", [(-0.005, True), (0.005, False)])
def test_final_limit(tz_default, changes, code, side, limit, margin, passes):
    # Place the kept code just inside or just outside its limit
    changes = dict(changes, **{f"code{code}": 60.0 + side * (limit + margin)})
    figures = nominal_figures(tz_default, **changes)
    print(f"code {code} at {figures[code]:.4f} dBOhm against a {limit:.4f} dB limit")
    if passes:
        result = trim.trim(table_network(figures))
        assert result.code == code
    else:
        with pytest.raises(TrimError, match="from target"):
            trim.trim(table_network(figures))


def test_limit_depends_on_side():
    # 0.275 dB is inside the 5 to 6 limit and outside the 4 to 5 limit
    assert STEP_4_5 / 2 + 0.1 < 0.275 < STEP_5_6 / 2 + 0.1
    below = nominal_figures(61.0, code5=59.725, code6=60.7)
    above = nominal_figures(61.0, code5=60.275, code4=59.3)
    print("0.275 dB below target passes, 0.275 dB above fails")
    assert trim.trim(table_network(below)).code == 5
    with pytest.raises(TrimError, match="from target"):
        trim.trim(table_network(above))


# Mode of the readings


def test_readings_are_asked_for_in_the_dc_coupled_mode():
    modes = []
    measure = network_for_code(11)

    def logged(code, current, dcoc_en):
        modes.append(dcoc_en)
        return measure(code, current, dcoc_en)

    result = trim.trim(logged)
    print(f"{len(modes)} readings, modes {sorted(set(modes))}")
    assert result.code == 11
    assert modes and set(modes) == {0}


@pytest.mark.parametrize("code", [0, 8, 15])
def test_reading_with_the_loop_closed_raises(code):
    measure = network_for_code(code)
    print(f"a tester that leaves the loop closed on a code {code} part must be told so")
    with pytest.raises(TrimError, match="closed offset loop"):
        trim.trim(lambda code, current, dcoc_en: measure(code, current, 1))


@pytest.mark.parametrize("ohm, message", [
    (0.5 * trim.LOOP_SLOPE_OHM, "closed offset loop"),
    (-0.5 * trim.LOOP_SLOPE_OHM, "closed offset loop"),
    (1.5 * trim.LOOP_SLOPE_OHM, "window"),
    (-1.5 * trim.LOOP_SLOPE_OHM, "not positive"),
])
def test_loop_slope_bound(ohm, message):
    print(f"slope {ohm:.1f} Ohm, the bound {trim.LOOP_SLOPE_OHM:.1f} Ohm")
    with pytest.raises(TrimError, match=message):
        trim.trim(lambda code, current, dcoc_en: OFFSET_V + current * ohm)


def test_loop_slope_bound_value():
    # A tenth of 56.5 dBOhm
    assert trim.LOOP_SLOPE_OHM == pytest.approx(66.83, abs=0.01)
