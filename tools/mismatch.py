#!/usr/bin/env python3
"""Trim over mismatch samples"""

import argparse
import concurrent.futures
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from crossings import RunFailed, netlists, read_log, read_rows, simulate  # noqa: E402
from piarxtia import trim  # noqa: E402

CONFIG = Path("signoff/piarxtia.toml")
CORNERS = ("ss_hot", "ff_cold")
SAMPLES = 30
FOLDER = Path("build/mismatch")
DOC = Path("doc/mismatch.md")
# A run with fewer samples or corners, to check the tool, writes here instead
CHECK_DOC = Path("build/mismatch/check.md")
FIGURES = ("trim_accepted", "code", "tz_default27_dbohm", "tz_trimmed_dbohm", "offset_untrimmed_mv", "offset_untrimmed_ua")
TOTAL = re.compile(r"^#\s+total\s+(\S+) uA\s+(\S+) mV")
FINGERS = re.compile(r"^#\s+with a draw for each of an instance's m fingers, as on silicon: (\S+) uA$")


def run_corner(corner, cores, schematic, count=SAMPLES):
    """The nominal run and every sample at one corner, as (nominal figures, predicted sigma, samples, netlists)."""
    out = FOLDER / corner
    status, lines = simulate(CONFIG, "trim", corner, out, count, cores, schematic, env={"PIARXTIA_CONTRIBUTORS": "1"})
    read_rows(status, lines, f"trim at {corner}")
    simulated = netlists(lines, f"trim at {corner}")
    runs = ROOT / out / "spec" / "trim"

    # Take the predicted offset sigma from the nominal run's contributor log
    nominal, log = read_log(runs / corner / "command.log")
    predicted = []
    for pattern in (TOTAL, FINGERS):
        found = [match for match in map(pattern.match, log) if match]
        if len(found) != 1:
            raise RunFailed(f"trim at {corner}: the log has {len(found)} lines of {pattern.pattern!r}, not one")
        predicted.append(float(found[0].group(1)))

    samples = {}
    for path in runs.glob(f"{corner}_sample_*/command.log"):
        figures, _ = read_log(path)
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise RunFailed(f"{path}: no figure {', '.join(missing)}")
        samples[int(path.parent.name.rsplit("_", 1)[1])] = figures
    if sorted(samples) != list(range(1, count + 1)):
        raise RunFailed(f"trim at {corner}: found samples {sorted(samples)}, not 1 to {count}")
    return nominal, predicted, samples, simulated


def corner_section(corner, nominal, predicted, samples):
    low_end, high_end = trim.WINDOW_DBOHM
    default = {number: figures["tz_default27_dbohm"] for number, figures in samples.items()}
    mean, sigma = statistics.mean(default.values()), statistics.stdev(default.values())
    lowest, highest = min(default, key=default.get), max(default, key=default.get)
    accepted = {number: figures for number, figures in samples.items() if figures["trim_accepted"] == 1}
    refused = sorted(set(samples) - set(accepted))
    codes = [int(figures["code"]) for figures in accepted.values()]
    offsets_mv = [figures["offset_untrimmed_mv"] for figures in samples.values()]
    offsets_ua = [figures["offset_untrimmed_ua"] for figures in samples.values()]
    trimmed = [figures["tz_trimmed_dbohm"] for figures in accepted.values()]

    lines = [f"## {corner}", "",
             f"Without mismatch the trim picks code {int(nominal['code'])} at {nominal['tz_default27_dbohm']:.2f} dBOhm "
             f"at code 8. Over the samples the code-8 figure is {mean:.2f} dBOhm with a sigma of {sigma:.3f} dB.", "",
             "| Code | Samples |", "|---|---|"]
    lines += [f"| {code} | {codes.count(code)} |" for code in sorted(set(codes))]
    lines += ["", f"The trim refused {len(refused)} of the {len(samples)} samples"
              + (f" (samples {', '.join(map(str, refused))})." if refused else ".")]
    lines += ["", "The samples closest to each end of the trim window:", "",
              "| Sample | Code-8 figure (dBOhm) | Window end (dBOhm) | Distance (dB) | Distance (sigma) | Code | After trim (dBOhm) |",
              "|---|---|---|---|---|---|---|"]
    for number, end in ((lowest, low_end), (highest, high_end)):
        distance = abs(default[number] - end)
        lines.append(f"| {number} | {default[number]:.2f} | {end} | {distance:.2f} | {distance / sigma:.1f} | "
                     f"{int(samples[number]['code']) if number in accepted else 'refused'} | "
                     f"{samples[number]['tz_trimmed_dbohm']:.2f} |")
    lines += ["", f"After trim the accepted samples read {min(trimmed):.2f} to {max(trimmed):.2f} dBOhm at the corner. "
              f"The untrimmed output offset has a sigma of {statistics.stdev(offsets_mv):.2f} mV "
              f"({statistics.stdev(offsets_ua):.2f} uA at the input). The trim bench's contributor log predicts "
              f"{predicted[0]:.2f} uA from the kit's matching constants, and {predicted[1]:.2f} uA with a draw "
              "for each finger.", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="cores that signoff may use")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of drawn cells")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples a corner; other than {SAMPLES}, "
                        f"for a check, the record goes to {CHECK_DOC}")
    parser.add_argument("--corners", default=",".join(CORNERS), help=f"comma-separated, from {', '.join(CORNERS)}")
    args = parser.parse_args()
    corners = args.corners.split(",")
    if args.samples < 2 or not set(corners) <= set(CORNERS):
        parser.error(f"--samples must be at least 2, and --corners from {', '.join(CORNERS)}")
    doc = DOC if args.samples == SAMPLES and set(corners) == set(CORNERS) else CHECK_DOC
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)

    # The corners run side by side and share the cores, since each one's nominal run with its contributor log
    # takes one core for most of the run
    sections, simulated = [], set()
    cores = max(1, args.jobs // len(corners))
    with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
        for corner in corners:
            print(f"trim at {corner}, {args.samples} mismatch samples on {cores} cores", flush=True)
        runs = {corner: pool.submit(run_corner, corner, cores, args.schematic, args.samples) for corner in corners}
    for corner in corners:
        try:
            nominal, predicted, samples, words = runs[corner].result()
        except RunFailed as error:
            print(f"mismatch FAILED: {error}")
            return 1
        codes = [int(figures["code"]) for figures in samples.values() if figures["trim_accepted"] == 1]
        refused = len(samples) - len(codes)
        print(f"{corner}: codes {min(codes)} to {max(codes)}, {refused} refused", flush=True)
        simulated.add(words)
        sections += corner_section(corner, nominal, predicted, samples)

    low_end, high_end = trim.WINDOW_DBOHM
    lines = ["# piarxtia trim over mismatch", "",
             f"This file is generated by `make mismatch`, here `{' '.join(['tools/mismatch.py', *sys.argv[1:]])}`. "
             "Do not edit it.", "",
             f"Each corner runs the trim bench on {args.samples} mismatch samples with signoff's fixed seeds, with "
             f"`signoff sim {CONFIG} trim --corner NAME --samples {args.samples}`. The trim runs at 27 C and 1.8 V "
             f"at the corner's process, and the production procedure refuses a part whose code-8 figure lies outside "
             f"{low_end} to {high_end} dBOhm. signoff describes the netlists as \"{'; '.join(sorted(simulated))}\", "
             "and a drawn cell that it does not name there is simulated from its extracted netlist.", "",
             "Note that the kit draws one mismatch value for each instance and leaves its m out, so a device that "
             "a schematic gives m fingers varies as much as one finger. An extracted netlist has an instance for "
             "each finger, which draws its own value. You can add --schematic to the tool's arguments to simulate "
             "the schematics instead.", ""]
    (ROOT / doc).write_text("\n".join(lines + sections))
    print(f"wrote {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
