#!/usr/bin/env python3
"""Long eyes and bit-error estimate through the model"""

import argparse
import concurrent.futures
import datetime
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from piarxtia import ber, eye, longeye, noise  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import runs  # noqa: E402

CONFIG = Path("signoff/piarxtia.toml")
FOLDER = Path("build/records")
DOC = Path("doc/records.md")
# A run at fewer conditions or periods, to check the tool, writes here instead
CHECK_DOC = Path("build/records/check.md")
OSDI = Path("build/model/piarxtia.osdi")
TARGETS = ("eye-long", "ber")

# Conditions: the typical corner, and the corner of the lowest transistor eye in the last sign-off run
# (18.54 mV at ss_rlow_hot_lv and 50 uA in the run of make test at 68e62d6, every leaf extracted)
CONDITIONS = (("tt", "0"), ("tt", "50u"), ("ss_rlow_hot_lv", "0"), ("ss_rlow_hot_lv", "50u"))
WORST_CORNER = "ss_rlow_hot_lv"
WORST_EYE_MV = 18.54

# Patterns as (PRBS order, periods simulated); the first period is skipped in every eye
PATTERNS = {"prbs7": (7, 80), "prbs15": (15, 2)}
BIT_PERIOD = eye.BIT_PERIOD
EDGE = eye.EDGE
# Receiver mode, with the offset loop closed
LOOP = 1
SWING = 20e-6
PHASES = 64
NOISE_STEP = BIT_PERIOD / PHASES
# The eye samples, and the noise points, sit half a phase step after the bit edges. ngspice can stall for good
# where a noise point meets a corner of the photocurrent, and this keeps the two apart.
SAMPLE_OFFSET = NOISE_STEP / 2
TABLE_POINTS = 4000
# Where one PWL table of a chain hands over to the next
TABLE_GAP = 1e-15
NOISE_COLUMN = 3
BASE_SEED = 1

# Model bench figures that the records use
FIGURES = ("code", "tz_error_db", "tz_model_dbohm", "fc_loop_model_khz", "irn_transistors_ua", "irn_model_ua",
           "onoise_transistors_mv", "onoise_model_mv")
# Own integrals of the output noise must match the bench's printed ones this closely
ONOISE_MATCH = 1e-4
# Noise read back at its PWL points must match the synthesised samples this closely, relative to the rms
READBACK_MATCH = 1e-3

PROGRESS = re.compile(r"Reference value :\s*(\S+)\s")
# A run whose progress reports show one time this many times in a row has stalled (about two minutes)
STALL_REPORTS = 500
ROW = re.compile(r"^row \w+, .*$")
SPICE_FAILURE = re.compile(r"(?im)^.*(error|transient op started|singular matrix|timestep too small"
                           r"|unrecognized parameter).*$")


class RecordError(RuntimeError):
    pass


@dataclass
class ModelRun:
    corner: str
    iavg_text: str
    command: str
    folder: Path
    figures: dict
    runs: int
    rows: list
    header: str

    @property
    def iavg(self):
        return spice_number(self.iavg_text)

    @property
    def code(self):
        return int(self.figures["code"])


@dataclass
class EyeRecord:
    pattern: str
    bits: int
    clean: eye.EyeResult
    noisy: eye.EyeResult = None
    seed: int = None
    band: tuple = None
    band_rms: float = None
    target_rms: float = None
    synthesised_rms: float = None
    readback_rms: float = None
    seconds: float = 0.0
    runs: int = 1


@dataclass
class ConditionResult:
    label: str
    model: ModelRun = None
    eyes: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def log(message):
    print(message, flush=True)


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(u|m|n)?", text.strip().lower())
    if not match:
        raise RecordError(f"not a current: {text!r}")
    return float(match.group(1)) * {"u": 1e-6, "m": 1e-3, "n": 1e-9, None: 1.0}[match.group(2)]


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def hertz(value):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def label(corner, iavg_text):
    return f"{corner}, {spice_number(iavg_text) * 1e6:g} uA"


def folder_name(corner, iavg_text):
    return f"{corner}_iavg_{iavg_text}"


# Model bench through signoff

def model_run(target, corner, iavg_text):
    out = FOLDER / target / folder_name(corner, iavg_text) / "model"
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--at", f"iavg={iavg_text}",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = done.stdout + done.stderr
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.txt").write_text(" ".join(command) + "\n" + printed)
    where = f"model bench at {label(corner, iavg_text)}"
    if done.returncode not in (0, 1):
        raise RecordError(f"{where}: signoff sim exited with {done.returncode}")

    # Find the one run folder and its bench log
    folders = sorted((ROOT / out / "spec" / "model").glob(f"{corner}*"))
    if len(folders) != 1:
        raise RecordError(f"{where}: {len(folders)} run folders under {out}/spec/model, not one")
    folder = folders[0]
    logfile = folder / "command.log"
    try:
        figures, lines = runs.command_log(logfile)
    except runs.RunError as error:
        raise RecordError(f"{where}: {error}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{where}: no figure {', '.join(missing)} in {logfile}")
    if done.returncode == 1 and not any("missed" in line for line in printed.splitlines() if ROW.match(line)):
        raise RecordError(f"{where}: signoff sim failed with no missed row; see {out}/signoff.txt")

    # Check that the photocurrent reached the bench through the corner header
    header = (folder / "header.spice").read_text()
    stated = re.findall(r"(?m)^\.param iavg=(\S+)$", header)
    if len(stated) != 1 or not math.isclose(spice_number(stated[0]), spice_number(iavg_text), abs_tol=1e-12):
        raise RecordError(f"{where}: the corner header states iavg {stated}, not {iavg_text}")
    for name in ("piarxtia_parameters.spice", "model_noise.txt", "model_va_noise.txt"):
        if not (folder / name).is_file():
            raise RecordError(f"{where}: {folder / name} is missing")
    rows = [line for line in printed.splitlines() if ROW.match(line)]
    return ModelRun(corner, iavg_text, " ".join(command), folder, figures, int(runs.DONE.match(lines[-1]).group(1)), rows, header)


def output_noise(model, name):
    """(frequency, output density) of a .noise table of the model bench, checked against its printed rms."""
    path = model.folder / name
    freq, density = noise.read_density(path, NOISE_COLUMN)
    printed = model.figures["onoise_model_mv" if name == "model_va_noise.txt" else "onoise_transistors_mv"]
    whole = noise.band_rms(freq, density, (freq[0], freq[-1]))
    if not math.isclose(whole * 1e3, printed, rel_tol=ONOISE_MATCH):
        raise RecordError(f"{path}: {whole * 1e3:.6g} mV over the run, where the bench printed {printed:.6g} mV")
    return freq, density


# Long eye deck

def photocurrent(bits, iavg):
    """PWL tables of the pattern about iavg, which starts at iavg and reaches the first bit's level in one edge.

    The average at the operating point starts the offset loop centred, because in a run of microseconds it
    moves only a part of the way from wherever it starts.
    """
    points = eye.pwl_points(bits, BIT_PERIOD, EDGE, iavg - SWING / 2, iavg + SWING / 2)
    points = [(0.0, iavg), (EDGE, points[0][1])] + points[1:]
    times = np.array([point[0] for point in points])
    microamps = np.array([point[1] for point in points]) * 1e6
    return longeye.split_pwl(times, microamps, TABLE_POINTS, TABLE_GAP)


def eye_deck(model, pattern, bits, skip, noise_tables):
    stop = len(bits) * BIT_PERIOD
    header = re.sub(r"(?m)^\.param iavg=\S+$", "", model.header)
    lines = [
        f"* piarxtia long {pattern} eye through the model, {label(model.corner, model.iavg_text)}",
        header,
        f".include {model.folder / 'piarxtia_parameters.spice'}",
        f".include {ROOT / 'model' / 'piarxtia.spice'}",
        f".param code={model.code}",
        f".param loop={LOOP}",
        f".param iavg={model.iavg:.6g}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "",
        "* photodiode, 20 uA pp about iavg at 1 Gb/s, 80 ps edges, in uA on node pdv",
        *longeye.pwl_chain("VPD", "pdv", photocurrent(bits, model.iavg), value_format="{:.9g}"),
        "GPD vdd pda pdv 0 1e-6",
    ]
    read = ["let vd = v(outp) - v(outn)"]
    if noise_tables:
        lines += ["", "* output noise, added to vd when it is read",
                  *longeye.pwl_chain("VNOISE", "noise", noise_tables)]
        read += ["let vdn = vd + v(noise)"]

    # Skip storing the first pattern period, less one bit for the first stored point
    lines += [
        "",
        f".save v(outp) v(outn){' v(noise)' * bool(noise_tables)}",
        ".control",
        f"pre_osdi {ROOT / OSDI}",
        "set num_threads=1",
        f"tran 2p {stop:.12g} {skip - BIT_PERIOD:.12g} 10p",
        *read,
        "set filetype=binary",
        f"write eye.raw vd{' vdn' * bool(noise_tables)}",
        'echo "r_done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "eye.raw").unlink(missing_ok=True)
    (folder / "eye.sp").write_text(text)
    started = time.monotonic()
    process = subprocess.Popen(["ngspice", "-b", "eye.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)

    # Read the progress reports as they come, and stop a run whose time no longer moves
    output, position, last, repeats, stalled = "", 0, None, 0, None
    while True:
        chunk = process.stdout.read1(65536)
        if not chunk:
            break
        output += chunk.decode("utf-8", errors="replace")
        for match in PROGRESS.finditer(output, position):
            repeats = repeats + 1 if match.group(1) == last else 0
            last, position = match.group(1), match.end()
        if repeats >= STALL_REPORTS and stalled is None:
            stalled = last
            process.kill()
    process.wait()
    seconds = time.monotonic() - started
    (folder / "eye.log").write_text(output)
    if stalled is not None:
        raise RecordError(f"ngspice in {shown(folder)}: time stalled at {stalled} s for {STALL_REPORTS} "
                          "progress reports, so the run was stopped")
    failure = SPICE_FAILURE.search(output)
    if process.returncode != 0 or failure:
        where = failure.group(0).strip() if failure else f"exit status {process.returncode}"
        raise RecordError(f"ngspice in {shown(folder)}: {where}")
    if not re.search(r"(?m)^r_done = 1\s*$", output):
        raise RecordError(f"ngspice in {shown(folder)}: the run did not reach its end")
    return seconds


def opening(times, voltage, bits, window):
    """eye_opening with the sampling delay counted from the bit edge."""
    found = eye.eye_opening(times, voltage, bits, BIT_PERIOD, SAMPLE_OFFSET, window, phases=PHASES)
    return eye.EyeResult(found.opening, found.delay + SAMPLE_OFFSET)


def long_eye(target, model, pattern, seed, keep_raw):
    """One run of the pattern through the model; with a seed, with the synthesised output noise too."""
    order, periods = PATTERNS[pattern]
    period_bits = (1 << order) - 1
    bits = longeye.prbs(order, period_bits * periods)
    skip = period_bits * BIT_PERIOD
    stop = len(bits) * BIT_PERIOD
    folder = ROOT / FOLDER / target / folder_name(model.corner, model.iavg_text) / pattern

    # Synthesise the noise on the eye's phase grid across the window
    noise_tables, record = None, {}
    if seed is not None:
        freq, density = output_noise(model, "model_va_noise.txt")
        count = int(round((stop - skip) / NOISE_STEP))
        knots = skip + SAMPLE_OFFSET + np.arange(count) * NOISE_STEP
        samples = noise.synthesise(freq, density, count, NOISE_STEP, seed)
        band = (1 / (count * NOISE_STEP), min(freq[-1], 1 / (2 * NOISE_STEP)))
        record = {
            "seed": seed,
            "band": band,
            "band_rms": noise.band_rms(freq, density, band),
            "target_rms": noise.expected_rms(freq, density, count, NOISE_STEP),
            "synthesised_rms": float(np.sqrt(np.mean(samples ** 2))),
        }
        noise_tables = longeye.split_pwl(np.concatenate([[knots[0] - NOISE_STEP], knots]),
                                         np.concatenate([[0.0], samples]), TABLE_POINTS, TABLE_GAP)

    seconds = run_ngspice(folder, eye_deck(model, pattern, bits, skip, noise_tables))
    names = ["vd", "vdn"] if noise_tables else ["vd"]
    waveform = longeye.read_raw(folder / "eye.raw", names)
    if waveform["time"][-1] < stop - EDGE:
        raise RecordError(f"{pattern} at {label(model.corner, model.iavg_text)}: the stored waveform ends at "
                          f"{waveform['time'][-1]:.6g} s, before {stop:.6g} s")
    window = (skip, min(stop, waveform["time"][-1]))
    clean = opening(waveform["time"], waveform["vd"], bits, window)
    result = EyeRecord(pattern, period_bits * (periods - 1), clean, seconds=seconds, **record)

    # Check that the noise reached the read waveform, then open the noisy eye
    if noise_tables:
        readback = np.interp(knots, waveform["time"], waveform["vdn"] - waveform["vd"])
        result.readback_rms = float(np.sqrt(np.mean(readback ** 2)))
        deviation = float(np.max(np.abs(readback - samples)))
        if deviation > READBACK_MATCH * result.synthesised_rms:
            raise RecordError(f"{pattern} at {label(model.corner, model.iavg_text)}: the noise read back differs "
                              f"from the synthesised samples by up to {deviation * 1e3:.4g} mV")
        result.noisy = opening(waveform["time"], waveform["vdn"], bits, window)
    if not keep_raw:
        (folder / "eye.raw").unlink()
    return result


# Conditions

def run_condition(target, index, corner, iavg_text, patterns, noisy, keep_raw):
    result = ConditionResult(label(corner, iavg_text))
    try:
        log(f"{result.label}: model bench")
        result.model = model_run(target, corner, iavg_text)
        log(f"{result.label}: code {result.model.code}, {result.model.runs} ngspice runs in the model bench")
    except (RecordError, noise.NoiseError, OSError) as error:
        result.failures.append(f"{result.label}: {error}")
        log(f"{result.label}: FAILED, {error}")
        return result

    for number, pattern in enumerate(patterns):
        seed = BASE_SEED + 10 * index + number if noisy else None
        log(f"{result.label}: {pattern} eye" + (f" with noise, seed {seed}" if noisy else ""))
        try:
            record = long_eye(target, result.model, pattern, seed, keep_raw)
        except (RecordError, noise.NoiseError, longeye.LongEyeError, eye.EyeError, OSError) as error:
            result.failures.append(f"{result.label}, {pattern}: {error}")
            log(f"{result.label}: {pattern} FAILED, {error}")
            continue
        result.eyes.append(record)
        noisy_text = f", {record.noisy.opening * 1e3:.2f} mV with noise" if record.noisy else ""
        log(f"{result.label}: {pattern} eye {record.clean.opening * 1e3:.2f} mV{noisy_text}, "
            f"{record.seconds:.0f} s")
    return result


def run_all(target, patterns, noisy, jobs, keep_raw, conditions=CONDITIONS):
    results = [None] * len(conditions)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_condition, target, index, corner, iavg, patterns, noisy, keep_raw): index
                   for index, (corner, iavg) in enumerate(conditions)}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                # Record a crash as a failure of its condition, so that the record still lists it
                where = label(*conditions[index])
                results[index] = ConditionResult(where, failures=[f"{where}: {type(error).__name__}: {error}"])
                log(f"{where}: FAILED, {type(error).__name__}: {error}")
    return results


# Record sections

def stamp(target, argv, revision, started, minutes):
    return (f"Made by `make {target}` (`tools/records.py {' '.join(argv)}`) at commit {revision}, "
            f"started {started:%Y-%m-%d %H:%M} UTC, {minutes:.0f} min in all.")


def conditions_table(results):
    lines = ["| Condition | Code | Model bench ngspice runs | Transimpedance error (dB) | Loop corner (kHz) | "
             "signoff row | Run folder |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        if result.model:
            model = result.model
            rows = "; ".join(model.rows) or "none printed"
            lines.append(f"| {result.label} | {model.code} | {model.runs} | {model.figures['tz_error_db']:.3g} | "
                         f"{model.figures['fc_loop_model_khz']:.3g} | {rows} | {shown(model.folder)} |")
    return lines


def failure_lines(results):
    failures = [failure for result in results for failure in result.failures]
    lines = ["", "### Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    return lines


def model_command(target):
    return (f"`signoff sim {CONFIG} model --corner CORNER --at iavg=IAVG "
            f"--out {FOLDER}/{target}/CORNER_iavg_IAVG/model`")


def eye_long_section(results, argv, revision, started, minutes, patterns):
    lines = [
        "## Long eyes",
        "",
        stamp("eye-long", argv, revision, started, minutes),
        "",
        f"Each condition first runs the model bench with {model_command('eye-long')}, so that the model card is "
        "fitted to transistor runs at that corner and photocurrent made by the same command. The option --at "
        "iavg applies to the model bench although its row has no `at`, because signoff then writes "
        "`.param iavg` into the corner header and sets SIGNOFF_IAVG for the bench. The tool checks the header of "
        f"every run for the current asked. {WORST_CORNER} is taken as the worst corner because it gave the lowest "
        f"transistor eye in the last sign-off run ({WORST_EYE_MV} mV).",
        "",
        "The eye deck holds the corner header, the fitted card, model/piarxtia.spice and benches/fixture.spice at "
        "the code that the model bench printed, in the receiver mode (dcoc_en high), where the model's offset "
        "loop removes the output's DC below its fitted corner. The photocurrent is the transistor eye's "
        "stimulus (20 uA pp about iavg, 1 Gb/s, 80 ps edges), which here starts at iavg for the operating point "
        "and reaches the first bit's level after one edge, so that the loop starts centred. It is run for "
        + ", ".join(f"{PATTERNS[name][1]} periods of {name.upper()}" for name in patterns)
        + ". The first period is not stored, and eye_opening of piarxtia/eye.py reads the rest with "
        f"{PHASES} sampling phases a bit.",
        "",
        "PRBS15 is left out by default, because with the noise it does not run in minutes. Two periods of it, "
        "with the second stored, make about 11 million time points, and two such runs at tt were still running "
        "after 40 minutes when they were stopped. You can add it with RECORDS_FLAGS=\"--patterns prbs7,prbs15\". "
        "The bit-error estimate runs PRBS15 without noise, which takes a few minutes.",
        "",
        "The model's noise sources are silent in transient, so the output noise is added as a waveform. A "
        "stationary Gaussian waveform with the model's own .noise output density (model_va_noise.txt, onoise) is "
        f"synthesised with numpy's default_rng(seed) at {NOISE_STEP * 1e12:.3f} ps, the eye's phase step, so "
        "every sample of the eye falls on a point of it. Its band runs from the inverse of the stored length to "
        "the top of the .noise run (20 GHz). It enters the deck as a PWL voltage on node noise, which no device "
        "loads, and the same run gives both eyes: vd = v(outp) - v(outn) without noise, and vd + v(noise) with "
        "it. The input-referred noise is the output rms divided by the model's transimpedance at 1 MHz.",
        "",
        "The photocurrent (through a VCCS) and the noise are each held by a chain of PWL voltage sources in "
        f"series, {TABLE_POINTS} points a source, because ngspice searches a PWL table from its start at every "
        "time point, so a single long table makes the run time grow with the square of its length. Two "
        "workarounds follow from ngspice stalling for good, in trial runs, where two sources set a breakpoint at "
        f"one instant. Each source of a chain starts {TABLE_GAP * 1e15:g} fs after the one before ends, and the "
        "eye's phases, with the noise points, sit half a phase step after the bit edges, so the delays below "
        "count from the bit edge. A run whose reported time stays the same for "
        f"{STALL_REPORTS} progress reports in a row is stopped and recorded as a failure.",
        "",
        "### Model bench",
        "",
        *conditions_table(results),
        "",
        "### Eyes",
        "",
        "| Condition | Pattern | Bits in the eye | Eye without noise (mV) | Delay (ps) | Eye with noise (mV) | "
        "Delay (ps) | Noise rms, output (mV) | Noise rms, input (uA) | Seed | ngspice runs | Run time (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for record in result.eyes:
            tz = 10 ** (result.model.figures["tz_model_dbohm"] / 20)
            lines.append(
                f"| {result.label} | {record.pattern.upper()} | {record.bits} | {record.clean.opening * 1e3:.2f} | "
                f"{record.clean.delay * 1e12:.1f} | {record.noisy.opening * 1e3:.2f} | "
                f"{record.noisy.delay * 1e12:.1f} | {record.synthesised_rms * 1e3:.3f} | "
                f"{record.synthesised_rms / tz * 1e6:.3f} | {record.seed} | {record.runs} | {record.seconds:.0f} |")
    lines += [
        "",
        "### Noise waveforms",
        "",
        "The target is the rms that the synthesis aims at, the density integrated over its frequency bins. The "
        "read-back figure is the rms of v(noise) in the stored waveform at the points of the PWL, which the tool "
        f"also requires to match every synthesised sample to within {READBACK_MATCH:g} of the rms.",
        "",
        "| Condition | Pattern | Band | .noise rms over the band (mV) | Target (mV) | Synthesised (mV) | "
        "Read back (mV) | .noise rms, 10 kHz to 20 GHz (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for record in result.eyes:
            low, high = record.band
            lines.append(
                f"| {result.label} | {record.pattern.upper()} | {hertz(low)} to {hertz(high)} | "
                f"{record.band_rms * 1e3:.3f} | {record.target_rms * 1e3:.3f} | "
                f"{record.synthesised_rms * 1e3:.3f} | {record.readback_rms * 1e3:.3f} | "
                f"{result.model.figures['onoise_model_mv']:.3f} |")
    return lines + failure_lines(results)


def ber_section(results, argv, revision, started, minutes, patterns):
    lines = [
        "## Bit-error estimate",
        "",
        stamp("ber", argv, revision, started, minutes),
        "",
        "The estimate takes the noiseless eye and Gaussian noise at the decision:",
        "",
        f"    {ber.FORMULA}",
        "",
        "V_eye is the noiseless vertical opening at the sampling point that eye_opening of piarxtia/eye.py picks, "
        "with the decision threshold at the eye's centre, and sigma is the rms differential output noise. Because "
        "V_eye is the smallest opening over every bit of the pattern, the estimate holds for the worst bit. sigma "
        "is the .noise output density integrated over the whole .noise run, 10 kHz to 20 GHz, once from the "
        "model (model_va_noise.txt) and once from the transistors (model_noise.txt) of the same model bench run.",
        "",
        f"Each condition runs the model bench with {model_command('ber')}, and then the noiseless long eye "
        "through the model as in the long-eye section, "
        + ", ".join(f"{PATTERNS[name][1]} periods of {name.upper()} with the first skipped" for name in patterns)
        + ". Where more than one pattern runs, the smaller opening is used. The input-referred noise of both "
        "runs, integrated from 10 kHz to 1 GHz, is the model bench's own figure.",
        "",
        *conditions_table(results),
        "",
        "| Condition | Pattern | V_eye (mV) | sigma, model (mV) | Q, model | BER, model | sigma, transistors (mV) | "
        "Q, transistors | BER, transistors | Input noise, transistors (uA) | Input noise, model (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        if not result.eyes or result.failures:
            continue
        worst = min(result.eyes, key=lambda record: record.clean.opening)
        opening = worst.clean.opening
        cells = [result.label, worst.pattern.upper(), f"{opening * 1e3:.2f}"]
        try:
            for name in ("model_va_noise.txt", "model_noise.txt"):
                freq, density = output_noise(result.model, name)
                sigma = noise.band_rms(freq, density, (freq[0], freq[-1]))
                q = ber.q_factor(opening, sigma)
                cells += [f"{sigma * 1e3:.3f}", f"{q:.2f}", ber.ber_text(q)]
        except (RecordError, noise.NoiseError, ber.BerError) as error:
            result.failures.append(f"{result.label}: {error}")
            continue
        figures = result.model.figures
        cells += [f"{figures['irn_transistors_ua']:.3f}", f"{figures['irn_model_ua']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines + failure_lines(results)


def doc_head():
    return [
        "# piarxtia long eyes and bit-error estimate",
        "",
        "This file is generated by tools/records.py, through `make eye-long` and `make ber`. Do not edit it. "
        "Each target rewrites its own section and leaves the other as it stands.",
        "",
        "The records drive the Verilog-A model of the front end (model/piarxtia.va) in the bench fixture, with a "
        "model card fitted to the transistors at each condition. The conditions are the typical corner and "
        f"{WORST_CORNER}, each at 0 and 50 uA of average photocurrent.",
        "",
    ]


def write_section(target, lines, doc=None):
    """Replace the target's section of the record, keeping the other one."""
    path = ROOT / (doc or DOC)
    sections = {}
    if path.is_file():
        text = path.read_text()
        for name in TARGETS:
            match = re.search(rf"<!-- begin {name} -->\n(.*?)<!-- end {name} -->\n", text, re.S)
            if match:
                sections[name] = match.group(1)
    sections[target] = "\n".join(lines) + "\n"
    body = doc_head()
    for name in TARGETS:
        title = "## Long eyes" if name == "eye-long" else "## Bit-error estimate"
        content = sections.get(name, f"{title}\n\nNot run yet. Run `make {name}`.\n")
        body += [f"<!-- begin {name} -->", content.rstrip("\n"), f"<!-- end {name} -->", ""]
    path.write_text("\n".join(body))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=TARGETS)
    parser.add_argument("--jobs", type=int, default=2, help="conditions run at once, one ngspice each")
    parser.add_argument("--patterns", default=None,
                        help="comma-separated from prbs7, prbs15; by default prbs7 for eye-long and both for ber")
    parser.add_argument("--keep-raw", action="store_true", help="keep the rawfiles of the eye runs")
    parser.add_argument("--conditions",
                        help=f"comma-separated CORNER:IAVG, for a check; the record goes to {CHECK_DOC}")
    parser.add_argument("--periods", type=int,
                        help=f"periods of every pattern, for a check; the record goes to {CHECK_DOC}")
    args = parser.parse_args()
    patterns = (args.patterns or ("prbs7" if args.target == "eye-long" else "prbs7,prbs15")).split(",")
    unknown = [name for name in patterns if name not in PATTERNS]
    if unknown or not patterns:
        parser.error(f"unknown pattern {', '.join(unknown)}")
    conditions = CONDITIONS
    if args.conditions:
        conditions = [tuple(item.split(":")) for item in args.conditions.split(",")]
        if any(len(item) != 2 for item in conditions):
            parser.error("--conditions takes CORNER:IAVG items, such as tt:50u")
    if args.periods is not None:
        if args.periods < 2:
            parser.error("--periods must be at least 2, because the first period is skipped")
        for name in patterns:
            PATTERNS[name] = (PATTERNS[name][0], args.periods)
    doc = CHECK_DOC if args.conditions or args.periods is not None else DOC

    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    try:
        revision = runs.commit()
        if not (ROOT / OSDI).is_file():
            raise RecordError(f"{OSDI} is missing; run make model")
    except (RecordError, runs.RunError) as error:
        # Record what stopped the run before any simulation
        revision = "unknown"
        results = [ConditionResult("setup", failures=[str(error)])]
        log(f"{args.target}: FAILED, {error}")
    else:
        log(f"{args.target}: {len(conditions)} conditions, patterns {', '.join(patterns)}, commit {revision}")
        results = run_all(args.target, patterns, args.target == "eye-long", max(1, args.jobs), args.keep_raw,
                          conditions)
    minutes = (time.monotonic() - clock) / 60

    section = eye_long_section if args.target == "eye-long" else ber_section
    lines = section(results, sys.argv[1:], revision, started, minutes, patterns)
    write_section(args.target, lines, doc)
    failures = [failure for result in results for failure in result.failures]
    log(f"wrote the {args.target} section of {doc}, {minutes:.1f} min")
    if failures:
        log(f"{args.target} FAILED: {len(failures)} failure(s), listed in {doc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
