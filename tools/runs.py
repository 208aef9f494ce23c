#!/usr/bin/env python3
"""signoff sim runs for the records and plots"""

import math
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/piarxtia.toml"
TYPICAL = "tt"
# signoff names the netlists it simulates; with every leaf drawn, each comes from the layout that the
# configuration gives it
NETLISTS = "Configured netlists"


class RunError(RuntimeError):
    pass



def log(message):
    print(message, flush=True)


def corner_names():
    """Corners of the configuration, the included (locked) ones first."""
    def read(path):
        with open(ROOT / path, "rb") as handle:
            config = tomllib.load(handle)
        included = config.get("include", [])
        names = []
        for name in [included] if isinstance(included, str) else included:
            names += read(name)
        return names + [corner["name"] for corner in config.get("corner", [])]

    names = read(CONFIG)
    if TYPICAL not in names or len(set(names)) != len(names):
        raise RunError(f"{CONFIG}: corners {names} lack {TYPICAL} or repeat a name")
    return names


def simulate(folder, bench, corner, tag, *options, env=None):
    """Run one bench at one corner through signoff sim into folder/tag, and return its output.

    env adds variables to the environment of the run.
    """
    out = folder / tag
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out",
               str(out.relative_to(ROOT)), *options]
    log(f"start {' '.join(command)}")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **(env or {})})
    output = result.stdout + result.stderr
    # Keep the output beside the run folder, which signoff empties on each run
    (folder / f"{tag}.log").write_text(output)
    # signoff sim exits 1 when a row misses its limit, and the plots still hold then
    rows = re.findall(r"(?m)^row \w+, (met|missed|measured|not measured)(?: on the schematic)?: .*$", output)
    missed = re.findall(r"(?m)^row \w+, missed(?: on the schematic)?: .*$", output)
    judged = rows and all(status in ("met", "missed") for status in rows)
    if result.returncode != 0 and not (result.returncode == 1 and missed and judged):
        raise RunError(f"{bench} at {corner} failed (exit {result.returncode}); see {folder / tag}.log")
    for line in missed:
        log(f"note: {line}")
    log(f"done  {bench} at {corner} in {time.monotonic() - start:.0f} s")
    return output


def figures(output, bench, corner, at=None, folder=None):
    """The figures that signoff printed for one bench run, and a check of the netlists it used.

    at names one point of a sweep, such as "iavg=50u"; without it the run must have printed one line.
    signoff shortens a long line to its first figures and "and N more". Every figure is then taken from
    command.log in folder, the run's own folder, which must hold the printed ones and exactly N more.
    """
    if NETLISTS not in output:
        raise RunError(f"{bench} at {corner}: signoff did not report '{NETLISTS}'")
    point = rf" {re.escape(at)}" if at else r"(?: \S+=\S+)*"
    lines = re.findall(rf"(?m)^{bench} {corner}{point}: (.+)$", output)
    if len(lines) != 1:
        raise RunError(f"{bench} at {corner}: {len(lines)} lines of figures where one is expected")
    shortened = re.fullmatch(r"(.+) and (\d+) more", lines[0])
    printed = shortened.group(1) if shortened else lines[0]
    values = {}
    for item in printed.split(", "):
        name, _, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise RunError(f"{bench} at {corner}: unreadable figure {item!r}") from None
    if not shortened:
        return values
    if folder is None:
        raise RunError(f"{bench} at {corner}: signoff left {shortened.group(2)} figures off its line, "
                       "and no run folder was given to read them from")
    logged, _ = command_log(Path(folder) / "command.log")
    if len(logged) != len(values) + int(shortened.group(2)) or any(
            not math.isclose(logged.get(name, math.nan), value, rel_tol=1e-4, abs_tol=1e-12)
            for name, value in values.items()):
        raise RunError(f"{bench} at {corner}: {folder}/command.log does not hold the figures that signoff printed")
    return logged


VALUE = re.compile(r"^(\w+) = (\S+)$")
DONE = re.compile(r"^# (\d+) ngspice runs$")


def command_log(path):
    """Figures and lines of a command bench's log, refused unless the bench finished."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not DONE.match(lines[-1]):
        raise RunError(f"{path} does not end with the bench's count of runs")
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{path}: unreadable figure in {line!r}") from None
    return values, lines


def commit():
    """Short hash of HEAD, with -dirty when the work tree holds any change."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise RunError(f"git cannot name the commit: {head.stderr.strip() or status.stderr.strip()}")
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")
