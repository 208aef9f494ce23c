#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import io
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from PIL import Image  # noqa: E402

from piarxtia import eye, fit  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import runs  # noqa: E402
from runs import TYPICAL, RunError, corner_names, figures, log  # noqa: E402

FOLDER = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
CHECK_PLOTS = FOLDER / "check"
# Two signoff sim runs at once, each with one ngspice thread
JOBS = 2
ZIN_LIMIT = 200
ZIN_BAND = 500e6
TRANSISTORS = "transistors, every leaf extracted"
SIZE = (6, 3.6)
DPI = 100


def simulate(bench, corner, tag, *options):
    return runs.simulate(FOLDER, bench, corner, tag, *options)


def earlier_output(tag):
    path = FOLDER / f"{tag}.log"
    if not path.exists():
        raise RunError(f"{path} is missing; run without --replot first")
    return path.read_text()


def run_folder(tag, bench, pattern):
    folders = sorted((FOLDER / tag / "spec" / bench).glob(pattern))
    if len(folders) != 1:
        raise RunError(f"{FOLDER / tag}: {len(folders)} run folders match {bench}/{pattern}")
    return folders[0]


class ModelRun:
    """One corner's run of the model bench: transistor and model AC and noise."""

    def __init__(self, corner, output):
        self.corner = corner
        folder = run_folder(f"model_{corner}", "model", corner)
        self.values = figures(output, "model", corner, folder=folder)
        if "code" not in self.values:
            raise RunError(f"model at {corner}: no trimmed code")
        self.code = int(self.values["code"])
        deck = (folder / "model_transistors.sp").read_text()
        if re.findall(r"(?m)^\.param iavg=(\S+)$", deck) != ["0"]:
            raise RunError(f"model at {corner}: the transistor deck does not run at 0 uA")
        ac = fit.read_table(folder / "model_ac.txt", 9)
        low = fit.read_table(folder / "model_lf.txt", 3)
        noise = fit.read_table(folder / "model_noise.txt", 4)
        model_ac = fit.read_table(folder / "model_va_ac.txt", 3)
        model_low = fit.read_table(folder / "model_va_lf.txt", 3)
        model_noise = fit.read_table(folder / "model_va_noise.txt", 4)
        self.freq = ac[:, 0]
        self.tz = fit.complex_column(ac, 0)
        self.zin = fit.complex_column(ac, 6) / fit.complex_column(ac, 3)
        self.model_tz = fit.complex_column(model_ac, 0)

        # The low-frequency run below the first point of the main one, for the offset loop's corner
        below = low[:, 0] < self.freq[0]
        if not np.array_equal(model_low[:, 0], low[:, 0]) or not np.any(below):
            raise RunError(f"model at {corner}: the low-frequency runs differ or do not reach below the AC run")
        self.wide_freq = np.concatenate([low[below, 0], self.freq])
        self.wide_tz = np.concatenate([fit.complex_column(low, 0)[below], self.tz])
        self.wide_model_tz = np.concatenate([fit.complex_column(model_low, 0)[below], self.model_tz])
        self.noise_freq = noise[:, 0]
        self.noise = noise[:, 1]
        self.model_noise = model_noise[:, 1]
        if not (np.array_equal(model_ac[:, 0], self.freq) and np.array_equal(model_noise[:, 0], self.noise_freq)):
            raise RunError(f"model at {corner}: the model and transistor runs have different frequencies")
        self.f3db = fit.corner_frequency(self.freq, self.tz)
        self.model_f3db = fit.corner_frequency(self.freq, self.model_tz)


def run_models(corners, replot):
    def one(corner):
        tag = f"model_{corner}"
        output = earlier_output(tag) if replot else simulate("model", corner, tag)
        return ModelRun(corner, output)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, corners))


def run_eye(replot):
    tag = f"eye_{TYPICAL}"
    if replot:
        output = earlier_output(tag)
    else:
        output = simulate("eye", TYPICAL, tag, "--samples", "0", "--at", "iavg=0")
    values = figures(output, "eye", TYPICAL)
    folder = run_folder(tag, "eye", f"{TYPICAL}_iavg_0*")
    return values, folder


def save(figure_, name):
    figure_.tight_layout()
    buffer = io.BytesIO()
    figure_.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure_)

    # Store a 256-colour palette, which keeps each file near 20 kB with no visible change
    path = PLOTS / name
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    log(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1000:.1f} kB)")


def axes(title):
    figure_, axis = plt.subplots(figsize=SIZE)
    axis.set_title(title, fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    return figure_, axis


def label(run):
    return f"{run.corner}, code {run.code}"


def plot_transimpedance(runs, typical):
    figure_, axis = axes(f"Differential transimpedance at 0 uA average, trimmed code, receiver mode\n"
                         f"{TRANSISTORS}, every corner; model at {TYPICAL} dashed")
    for run in runs:
        axis.semilogx(run.wide_freq, 20 * np.log10(np.abs(run.wide_tz)), linewidth=1, label=label(run))
    axis.semilogx(typical.wide_freq, 20 * np.log10(np.abs(typical.wide_model_tz)), "k--", linewidth=1,
                  label=f"model, {TYPICAL}")
    axis.set_xlabel("Frequency (Hz)", fontsize=8)
    axis.set_ylabel("Transimpedance (dBOhm)", fontsize=8)
    axis.set_xlim(runs[0].wide_freq[0], runs[0].wide_freq[-1])
    axis.set_ylim(20, 66)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    save(figure_, "transimpedance.png")


def plot_zin(runs):
    figure_, axis = axes(f"Input impedance |Zin| at 0 uA average, trimmed code\n{TRANSISTORS}, every corner")
    for run in runs:
        axis.semilogx(run.freq, np.abs(run.zin), linewidth=1, label=label(run))
    axis.hlines(ZIN_LIMIT, runs[0].freq[0], ZIN_BAND, colors="red", linestyles=":", linewidth=1.2,
                label=f"limit, DC to {ZIN_BAND / 1e6:g} MHz")
    axis.set_xlabel("Frequency (Hz)", fontsize=8)
    axis.set_ylabel("|Zin| (Ohm)", fontsize=8)
    axis.set_xlim(runs[0].freq[0], runs[0].freq[-1])
    axis.set_ylim(0, 1.5 * ZIN_LIMIT)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    save(figure_, "zin.png")


def plot_noise(runs, typical):
    figure_, axis = axes(f"Input-referred noise density at 0 uA average, trimmed code\n{TRANSISTORS}, "
                         f"every corner; model at {TYPICAL} dashed")
    for run in runs:
        axis.loglog(run.noise_freq, run.noise * 1e12, linewidth=1, label=label(run))
    axis.loglog(typical.noise_freq, typical.model_noise * 1e12, "k--", linewidth=1, label=f"model, {TYPICAL}")
    axis.set_xlabel("Frequency (Hz)", fontsize=8)
    axis.set_ylabel("Input noise (pA/sqrt(Hz))", fontsize=8)
    axis.set_xlim(runs[0].noise_freq[0], runs[0].noise_freq[-1])
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    save(figure_, "noise.png")


def plot_eye(values, folder):
    # Read the waveform and check it against the bench's own opening
    pattern = eye.eye_pattern()
    period = eye.BIT_PERIOD
    time_, differential = eye.read_waveform(folder / "eye.txt")
    window = pattern.window
    opening = eye.eye_opening(time_, differential, pattern.bits, period, pattern.start, window)
    if "eye_mv" not in values or abs(values["eye_mv"] - opening.opening * 1e3) > 0.05:
        raise RunError(f"eye at {TYPICAL}: the waveform gives {opening.opening * 1e3:.2f} mV, "
                        f"the bench printed {values.get('eye_mv')}")

    # Centre one eye between the crossings, which sit at T/2 and 3T/2
    inside = (time_ >= window[0]) & (time_ <= window[1])
    crossing_times = crossings(time_[inside], differential[inside])
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossing_times / period)))
    crossing = np.mod(angle / (2 * np.pi) * period, period)
    first = window[0] + crossing - period / 2
    starts = np.arange(first, window[1] - 2 * period, 2 * period)
    steps = np.linspace(0, 2 * period, 201)
    traces = [np.column_stack([steps * 1e12, np.interp(start + steps, time_, differential) * 1e3])
              for start in starts]
    sampling = np.mod(pattern.start + opening.delay - first, period)

    figure_, axis = axes(f"Eye at {TYPICAL}, 1 Gb/s PRBS7, 20 uA pp about 0 uA average, trimmed code\n"
                         f"{TRANSISTORS}, opening {opening.opening * 1e3:.1f} mV")
    axis.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.5, alpha=0.4))
    for instant in (sampling, sampling + period):
        axis.axvline(instant * 1e12, color="grey", linestyle=":", linewidth=1)
    axis.text(sampling * 1e12, 0, " sampled", fontsize=7, color="grey", va="center")
    axis.autoscale()
    axis.set_xlim(0, 2 * period * 1e12)
    axis.set_xlabel("Time in two bits (ps)", fontsize=8)
    axis.set_ylabel("outp - outn (mV)", fontsize=8)
    save(figure_, "eye.png")
    return opening


def crossings(time_, voltage):
    """Times where voltage passes through zero, interpolated."""
    index = np.flatnonzero(np.sign(voltage[:-1]) != np.sign(voltage[1:]))
    if index.size == 0:
        raise RunError("the eye waveform never crosses zero")
    fraction = voltage[index] / (voltage[index] - voltage[index + 1])
    return time_[index] + fraction * (time_[index + 1] - time_[index])


def summary(runs, opening):
    log("corner            code  f3db tr. (MHz)  f3db model (MHz)  peaking (dB)  |Zin| to 500 MHz (Ohm)")
    for run in runs:
        level = 20 * np.log10(np.abs(run.tz))
        band = run.freq <= ZIN_BAND
        log(f"{run.corner:17s} {run.code:4d}  {run.f3db / 1e6:14.0f}  {run.model_f3db / 1e6:16.0f}  "
            f"{level.max() - level[0]:12.2f}  {np.abs(run.zin[band]).max():22.1f}")
    slowest = min(runs, key=lambda run: run.f3db)
    log(f"lowest -3 dB frequency: {slowest.f3db / 1e6:.0f} MHz at {slowest.corner}")
    log(f"eye at {TYPICAL}, 0 uA: {opening.opening * 1e3:.2f} mV, sampled {opening.delay * 1e12:.0f} ps after launch")


def main():
    global PLOTS
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff sim runs of the benches")
    parser.add_argument("--replot", action="store_true", help="draw from the runs already in build/plots")
    parser.add_argument("--corners", help=f"comma-separated corners with {TYPICAL}, for a check; the pictures go "
                                          f"to {CHECK_PLOTS.relative_to(ROOT)}")
    arguments = parser.parse_args()
    try:
        corners = corner_names()
        if arguments.corners:
            asked = arguments.corners.split(",")
            if TYPICAL not in asked or not set(asked) <= set(corners):
                raise RunError(f"--corners {arguments.corners} must name {TYPICAL} and corners of the configuration")
            corners = [corner for corner in corners if corner in asked]
            PLOTS = CHECK_PLOTS
        FOLDER.mkdir(parents=True, exist_ok=True)
        PLOTS.mkdir(parents=True, exist_ok=True)
        log(f"model bench at {', '.join(corners)}, eye bench at {TYPICAL}")

        # Run the model bench at every corner, then the eye
        runs = run_models(corners, arguments.replot)
        eye_values, eye_folder = run_eye(arguments.replot)

        typical = runs[corners.index(TYPICAL)]
        plot_transimpedance(runs, typical)
        plot_zin(runs)
        plot_noise(runs, typical)
        opening = plot_eye(eye_values, eye_folder)
        summary(runs, opening)
    except (RunError, fit.FitError, eye.EyeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
