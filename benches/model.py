#!/usr/bin/env python3
"""piarxtia model bench"""

import math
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
LEVELS = ("vin", "vocm", "voff", "vibias", "idd")
PARAMETER_CARD = "piarxtia_parameters.spice"


def transistor_runs(corner, code):
    log(f"transistor AC, .noise and DC levels at code {code}, {corner.iavg * 1e6:g} uA")
    values, _ = corner.run_deck(ROOT / "benches" / "model_transistors.sp", code, "model_transistors")
    missing = [name for name in LEVELS if name not in values]
    if missing:
        raise BenchError(f"model: no value for {', '.join(missing)}")
    ac = fit.read_table(corner.folder / "model_ac.txt", 9)
    noise = fit.read_table(corner.folder / "model_noise.txt", 4)
    return ac, noise, values


def fitted_parameters(code, ac, noise, levels):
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
    return parameters, f3db


def parameter_card(parameters):
    lines = ["* piarxtia model parameters, written by benches/model.py from the transistor runs of this corner",
             ".model piarxtia_va piarxtia"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_runs(corner, code, parameters):
    log("model AC, .noise and DC levels in the same fixture")
    card = corner.folder / PARAMETER_CARD
    card.write_text(parameter_card(parameters))
    # The fitted card stands where the transistor netlist would
    text = place_deck((ROOT / "benches" / "model_behavioural.sp").read_text(), corner.header, card, code, corner.iavg)
    values, _ = corner.ngspice(text, "model_behavioural")
    for name in ("vin", "vocm", "idd"):
        if name not in values:
            raise BenchError(f"model: no value for {name} from the model run")
    ac = fit.read_table(corner.folder / "model_va_ac.txt", 3)
    noise = fit.read_table(corner.folder / "model_va_noise.txt", 4)
    return ac, noise, values


def bench_model(corner):
    code = bench_code(corner)
    ac, noise, levels = transistor_runs(corner, code)
    parameters, f3db = fitted_parameters(code, ac, noise, levels)
    for name, value in parameters.items():
        log(f"  {name:18s} {value:.6g}")

    model_ac, model_noise, model_levels = model_runs(corner, code, parameters)
    if not (np.array_equal(model_ac[:, 0], ac[:, 0]) and np.array_equal(model_noise[:, 0], noise[:, 0])):
        raise BenchError("model: the model and transistor runs have different frequencies")
    transistors = fit.complex_column(ac, 0)
    model = model_ac[:, 1] + 1j * model_ac[:, 2]

    figure("code", code)
    figure("tz_error_db", fit.largest_error_db(ac[:, 0], model, transistors, f3db))
    figure("tz_transistors_dbohm", 20 * math.log10(abs(transistors[0])))
    figure("tz_model_dbohm", 20 * math.log10(abs(model[0])))
    figure("f3db_transistors_mhz", f3db / 1e6)
    figure("f3db_model_mhz", fit.corner_frequency(ac[:, 0], model) / 1e6)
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
    figure("vin_error_mv", 1e3 * (model_levels["vin"] - levels["vin"]))
    figure("vocm_error_mv", 1e3 * (model_levels["vocm"] - levels["vocm"]))
    figure("idd_error_ua", 1e6 * (model_levels["idd"] - levels["idd"]))


if __name__ == "__main__":
    sys.exit(execute("model", bench_model, (fit.FitError,)))
