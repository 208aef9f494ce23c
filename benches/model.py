#!/usr/bin/env python3
"""piarxtia model bench"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from piarxtia import fit, trim  # noqa: E402
from run import BenchError, bench_code, execute, figure, log, place_deck  # noqa: E402

# Photodiode capacitance of the fixture, which turns the input noise voltage into current
PHOTODIODE_F = 0.1e-12
# The transimpedance is fitted to this multiple of the transistors' -3 dB frequency
FIT_SPAN = 2
NOISE_FIT_SPAN = 5
# Input-referred noise is integrated over the band of the noise row; output noise over the whole run
NOISE_BAND = (1e4, 1e9)
BIAS_CURRENT = 20e-6
LEVELS = ("vin", "vocm", "residual", "voff", "vibias", "idd")
MODEL_LEVELS = ("vin", "vocm", "residual", "voff", "idd")
PARAMETER_CARD = "piarxtia_parameters.spice"

# Trim pins that are 1 at the code, stepped to these V_SG below vdd and read at 1 MHz, and held at the levels
# of the check
PIN_VSG = tuple(round(0.3 + 0.05 * step, 2) for step in range(24))
PIN_CHECKS = (1.0, 1.5)
PIN_WEIGHTS = {"vt3": 8, "vt2": 4, "vt1": 2, "vt0": 1}

# Mode pin stepped across the mode inverter's threshold, in shares of vdd, and read in .op at this photocurrent
ENABLE_SHARES = tuple(round(0.38 + 0.01 * step, 2) for step in range(25))
ENABLE_CURRENT = 40e-6
# Model alone: dcoc_en rises in a transient, and the output is read this long after the edge
STEP_AT = 1e-6
STEP_EDGE = 10e-9
STEP_READ = 50e-9


def supply(corner):
    found = re.findall(r"(?m)^\.param vdd=(\S+)$", corner.header)
    if len(found) != 1:
        raise BenchError("model: the corner header has no single .param vdd line")
    return float(found[0])


def swept_pins(code):
    """The fixture's sources of the trim pins that are 1 at code, or the MSB's at code 0."""
    pins = [name for name, weight in PIN_WEIGHTS.items() if trim.check_code(code) & weight]
    return pins or ["vt3"]


def pin_levels(vdd):
    return [vdd] + [vdd - vsg for vsg in PIN_VSG] + [0.0] + list(PIN_CHECKS)


def enable_levels(vdd):
    return [0.0] + [share * vdd for share in ENABLE_SHARES] + [vdd]


def sweep_commands(code, vdd, iavg):
    """Control lines that step the trim pins, read in AC at 1 MHz, then the mode pin, read in .op."""
    pins = swept_pins(code)
    lines = ["", "* trim pins stepped from vdd down in the receiver mode, transimpedance at 1 MHz",
             f"alter ven dc = {vdd:.6g}", f"alter ipd dc = {iavg:g}"]
    for level in pin_levels(vdd):
        lines += [f"alter {pin} dc = {level:.6g}" for pin in pins]
        lines += ["ac lin 1 1e6 1e6", "let reading = abs(v(outp) - v(outn))", f'echo "pin_sweep {level:.6g} $&reading"']
    lines += [f"alter {pin} dc = {vdd if PIN_WEIGHTS[pin] & code else 0:.6g}" for pin in pins]

    lines += ["", f"* mode pin stepped from 0 to vdd, outp - outn in .op at {ENABLE_CURRENT * 1e6:g} uA",
              f"alter ipd dc = {ENABLE_CURRENT:g}"]
    for level in enable_levels(vdd):
        lines += [f"alter ven dc = {level:.6g}", "op", "let reading = v(outp) - v(outn)",
                  f'echo "enable_sweep {level:.6g} $&reading"']
    lines.append(f"alter ven dc = {vdd:.6g}")
    return lines


def step_commands(vdd):
    """Control lines that raise dcoc_en in a transient, read just before the edge and just after it."""
    edge = STEP_AT + STEP_EDGE
    return ["", f"* dcoc_en rising at {STEP_AT * 1e6:g} us with {ENABLE_CURRENT * 1e6:g} uA",
            f"alter ipd dc = {ENABLE_CURRENT:g}",
            f"alter @ven[pulse] = [ 0 {vdd:.6g} {STEP_AT:g} {STEP_EDGE:g} {STEP_EDGE:g} 1 2 ]",
            f"tran {STEP_EDGE:g} {edge + STEP_READ:g}", "let vd = v(outp) - v(outn)",
            f"meas tran held find vd at={STEP_AT - STEP_EDGE:g}", f"meas tran released find vd at={edge + STEP_READ:g}",
            'echo "r_step_held = $&held"', 'echo "r_step_released = $&released"']


def with_sweeps(text, code, vdd, iavg, extra=()):
    """A placed deck with the sweeps, and any extra lines, added at the end of its control block."""
    ends = re.findall(r"(?im)^\.endc\s*$", text)
    if len(ends) != 1:
        raise BenchError(f"model: the deck has {len(ends)} .endc lines where exactly one is needed")
    head, tail = re.split(r"(?im)^\.endc\s*$", text)
    return head + "\n".join([*sweep_commands(code, vdd, iavg), *extra]) + "\n.endc" + tail


def read_sweeps(output, vdd, where):
    """The pin sweep as {level: |Z| at 1 MHz}, and the mode sweep as {level: outp - outn}."""
    sweeps = []
    for tag, asked in (("pin_sweep", pin_levels(vdd)), ("enable_sweep", enable_levels(vdd))):
        found = fit.read_echo(output, tag, 2)
        if len(found) != len(asked) or not np.allclose(found[:, 0], asked, atol=1e-5):
            raise BenchError(f"{where}: the {tag} ran at {list(found[:, 0])}, not {asked}")
        sweeps.append(dict(zip(asked, found[:, 1])))
    return sweeps


def pin_shares(pins, vdd):
    """Share of the swept switches that is open, at rising pin levels."""
    levels = sorted(vdd - vsg for vsg in PIN_VSG)
    return levels, fit.switch_share([pins[level] for level in levels], pins[0.0], pins[vdd])


def enable_shares(enable, vdd):
    """Share of the DC output that the loop removes, at rising mode pin levels."""
    levels = enable_levels(vdd)[1:-1]
    return levels, fit.removed_share([enable[level] for level in levels], enable[0.0], enable[vdd])


def transistor_runs(corner, code, vdd):
    log(f"transistor AC, low-frequency AC, .noise, DC levels and pin sweeps at code {code}, "
        f"{corner.iavg * 1e6:g} uA")
    text = place_deck((ROOT / "benches" / "model_transistors.sp").read_text(), corner.header, corner.netlist,
                      code, corner.iavg)
    values, output = corner.ngspice(with_sweeps(text, code, vdd, corner.iavg), "model_transistors")
    missing = [name for name in LEVELS if name not in values]
    if missing:
        raise BenchError(f"model: no value for {', '.join(missing)}")
    ac = fit.read_table(corner.folder / "model_ac.txt", 9)
    low = fit.read_table(corner.folder / "model_lf.txt", 3)
    noise = fit.read_table(corner.folder / "model_noise.txt", 4)
    pins, enable = read_sweeps(output, vdd, "transistors")
    return ac, low, noise, values, pins, enable


def fitted_parameters(code, vdd, ac, low, noise, levels, pins, enable):
    freq = ac[:, 0]
    vd, iin, vin = (fit.complex_column(ac, first) for first in (0, 3, 6))
    f3db = fit.corner_frequency(freq, vd)
    span = freq <= FIT_SPAN * f3db
    log(f"transistors: -3 dB at {f3db / 1e6:.1f} MHz; fitting to {FIT_SPAN * f3db / 1e6:.0f} MHz")

    parameters = {"code_fit": code}
    parameters.update(fit.fit_transimpedance(freq[span], vd[span] / iin[span]))
    parameters.update(fit.fit_impedance(freq[span], vin[span] / iin[span]))
    band = noise[:, 0] <= NOISE_FIT_SPAN * f3db
    gain = np.exp(np.interp(np.log(noise[band, 0]), np.log(freq), np.log(np.abs(vd))))
    parameters.update(fit.fit_noise(noise[band, 0], noise[band, 1], PHOTODIODE_F, gain))
    parameters.update({
        "vin0": levels["vin"],
        "vocm": levels["vocm"],
        "voff": levels["voff"],
        "rbias": levels["vibias"] / BIAS_CURRENT,
        "idd": levels["idd"],
    })

    # Offset loop's corner, and the thresholds of the trim switches and the mode inverter
    parameters["fc_loop"] = fit.low_corner(low[:, 0], fit.complex_column(low, 0))
    swept = sum(PIN_WEIGHTS[pin] for pin in swept_pins(code))
    parameters["code_span"] = fit.code_span(pins[0.0], pins[vdd], (code | swept) - swept, code | swept)
    switch = fit.fit_step(*pin_shares(pins, vdd))
    release = fit.fit_step(*enable_shares(enable, vdd))
    parameters.update({"vsg_switch": vdd - switch["middle"], "switch_width": switch["width"],
                       "enable_ratio": release["middle"] / vdd, "enable_width": release["width"]})
    log(f"trim pins stepped: {', '.join(name[1:] for name in swept_pins(code))}")
    return parameters, f3db


def parameter_card(parameters):
    lines = ["* piarxtia model parameters, written by benches/model.py from the transistor runs of this corner",
             ".model piarxtia_va piarxtia"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_runs(corner, code, vdd, parameters):
    log("model AC, low-frequency AC, .noise, DC levels and pin sweeps in the same fixture")
    card = corner.folder / PARAMETER_CARD
    card.write_text(parameter_card(parameters))
    # The fitted card stands where the transistor netlist would
    text = place_deck((ROOT / "benches" / "model_behavioural.sp").read_text(), corner.header, card, code, corner.iavg)
    text = with_sweeps(text, code, vdd, corner.iavg, step_commands(vdd))
    values, output = corner.ngspice(text, "model_behavioural")
    missing = [name for name in MODEL_LEVELS + ("step_held", "step_released") if name not in values]
    if missing:
        raise BenchError(f"model: no value for {', '.join(missing)} from the model run")
    ac = fit.read_table(corner.folder / "model_va_ac.txt", 3)
    low = fit.read_table(corner.folder / "model_va_lf.txt", 3)
    noise = fit.read_table(corner.folder / "model_va_noise.txt", 4)
    pins, enable = read_sweeps(output, vdd, "model")
    return ac, low, noise, values, pins, enable


def db(ratio):
    return 20 * math.log10(ratio)


def bench_model(corner):
    code = bench_code(corner)
    vdd = supply(corner)
    ac, low, noise, levels, pins, enable = transistor_runs(corner, code, vdd)
    parameters, f3db = fitted_parameters(code, vdd, ac, low, noise, levels, pins, enable)
    for name, value in parameters.items():
        log(f"  {name:18s} {value:.6g}")

    model_ac, model_low, model_noise, model_levels, model_pins, model_enable = model_runs(corner, code, vdd,
                                                                                          parameters)
    for name, ours, theirs in (("AC", model_ac, ac), ("low-frequency AC", model_low, low),
                               ("noise", model_noise, noise)):
        if not np.array_equal(ours[:, 0], theirs[:, 0]):
            raise BenchError(f"model: the model and transistor {name} runs have different frequencies")
    transistors = fit.complex_column(ac, 0)
    model = model_ac[:, 1] + 1j * model_ac[:, 2]

    # Pin levels: the change from the pins at vdd, model against transistors
    shifts = {level: db(model_pins[level] / model_pins[vdd]) - db(pins[level] / pins[vdd]) for level in pins}
    log("trim pins stepped, |Z| at 1 MHz (dBOhm), transistors and model:")
    for level in pins:
        log(f"  {level:5.3f} V  {db(pins[level]):8.3f}  {db(model_pins[level]):8.3f}")
    mode_levels, theirs = enable_shares(enable, vdd)
    _, ours = enable_shares(model_enable, vdd)
    log(f"mode pin stepped, share of the DC output at {ENABLE_CURRENT * 1e6:g} uA that the loop removes, "
        "transistors and model:")
    for level, share, model_share in zip(mode_levels, theirs, ours):
        log(f"  {level:5.3f} V  {share:6.3f}  {model_share:6.3f}")
    release = fit.fit_step(mode_levels, ours)

    figure("code", code)
    figure("tz_error_db", fit.largest_error_db(ac[:, 0], model, transistors, f3db))
    figure("tz_transistors_dbohm", db(abs(transistors[0])))
    figure("tz_model_dbohm", db(abs(model[0])))
    figure("f3db_transistors_mhz", f3db / 1e6)
    figure("f3db_model_mhz", fit.corner_frequency(ac[:, 0], model) / 1e6)
    figure("fc_loop_khz", parameters["fc_loop"] / 1e3)
    figure("fc_loop_model_khz", fit.low_corner(model_low[:, 0], fit.complex_column(model_low, 0)) / 1e3)
    for level in PIN_CHECKS:
        tag = f"{level:.1f}".replace(".", "v")
        figure(f"tz_pin{tag}_transistors_dbohm", db(pins[level]))
        figure(f"tz_pin{tag}_model_dbohm", db(model_pins[level]))
    figure("pin_error_db", max(abs(shifts[level]) for level in PIN_CHECKS))
    figure("pin_sweep_error_db", max(abs(shift) for level, shift in shifts.items() if level >= vdd / 2))
    figure("vsg_switch_v", parameters["vsg_switch"])
    figure("switch_width_mv", 1e3 * parameters["switch_width"])
    figure("enable_v", parameters["enable_ratio"] * vdd)
    figure("enable_model_v", release["middle"])
    figure("enable_width_mv", 1e3 * parameters["enable_width"])
    figure("tz0_ohm", parameters["tz0"])
    figure("fz_deg_mhz", parameters["fz_deg"] / 1e6)
    figure("f0_vcg_mhz", parameters["f0_vcg"] / 1e6)
    figure("q_vcg", parameters["q_vcg"])
    figure("f0_amp_mhz", parameters["f0_amp"] / 1e6)
    figure("q_amp", parameters["q_amp"])
    figure("rin_ohm", parameters["rin"])
    figure("fz_in_mhz", parameters["fz_in"] / 1e6)
    figure("f0_in_mhz", parameters["f0_in"] / 1e6)
    figure("q_in", parameters["q_in"])
    figure("in_white_pa", 1e12 * math.sqrt(parameters["in_white"]))
    figure("en_white_nv", 1e9 * math.sqrt(parameters["en_white"]))
    figure("eo_white_nv", 1e9 * math.sqrt(parameters["eo_white"]))
    figure("irn_transistors_ua", 1e6 * fit.band_rms(noise[:, 0], noise[:, 1], NOISE_BAND))
    figure("irn_model_ua", 1e6 * fit.band_rms(model_noise[:, 0], model_noise[:, 1], NOISE_BAND))
    whole = (noise[0, 0], noise[-1, 0])
    figure("onoise_transistors_mv", 1e3 * fit.band_rms(noise[:, 0], noise[:, 3], whole))
    figure("onoise_model_mv", 1e3 * fit.band_rms(model_noise[:, 0], model_noise[:, 3], whole))
    figure("mode_step_jump_mv", 1e3 * (model_levels["step_released"] - model_levels["step_held"]))
    figure("offset_loop_transistors_mv", 1e3 * levels["residual"])
    figure("offset_loop_model_mv", 1e3 * model_levels["residual"])
    figure("voff_mv", 1e3 * levels["voff"])
    figure("voff_error_mv", 1e3 * (model_levels["voff"] - levels["voff"]))
    figure("vin_error_mv", 1e3 * (model_levels["vin"] - levels["vin"]))
    figure("vocm_error_mv", 1e3 * (model_levels["vocm"] - levels["vocm"]))
    figure("idd_error_ua", 1e6 * (model_levels["idd"] - levels["idd"]))


if __name__ == "__main__":
    sys.exit(execute("model", bench_model, (fit.FitError,)))
