#!/usr/bin/env python3
"""Benches at the crossings of the corners"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import runs  # noqa: E402

CONFIG = Path("signoff/crossings/crossings.toml")
SIGNOFF_CONFIG = Path("signoff/piarxtia.toml")
BENCHES = ("op", "trim", "bw", "zin", "dcoc", "settle")
FOLDER = Path("build/crossings/runs")
DOC = Path("doc/crossings.md")
# A run at some of the crossings, to check the tool, writes here instead
CHECK_DOC = Path("build/crossings/check.md")

ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
SATURATION = re.compile(r"^# code (\d+), (-?\d+(?:\.\d+)?) uA: out of saturation: (.*)$")
TRIMMED = re.compile(r"^# trimmed to code (\d+):")
NETLISTS = re.compile(r"^Not a sign-off\. (.+); runs in ")
WORST = re.compile(r"^(\S+) ?(\S*) \([^)]*\) at ([^;]+)")


class RunFailed(RuntimeError):
    pass


def spec_rows(path):
    """The [[spec]] rows of a configuration and of the files it includes."""
    settings = tomllib.loads((ROOT / path).read_text())
    rows = []
    included = settings.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        rows += spec_rows(Path(other))
    return rows + settings.get("spec", [])


def simulate(config, bench, corner, out, samples, cores, schematic, env=None):
    """Run one bench through signoff sim, keep what it printed, and return (exit status, lines)."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "-j", str(cores), "--out", str(out)] + ["--schematic"] * schematic
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ, **(env or {})})
    printed = done.stdout + done.stderr
    (ROOT / f"{out}.txt").write_text(" ".join(command) + "\n" + printed)
    return done.returncode, printed.splitlines()


def netlists(lines, where):
    """signoff's own words on which netlists it simulated."""
    found = [match.group(1) for match in map(NETLISTS.match, lines) if match]
    if len(found) != 1:
        raise RunFailed(f"{where}: signoff sim did not say which netlists it simulated")
    return found[0]


def read_rows(status, lines, where):
    """signoff's verdict on each row, as {row: (status, detail)}."""
    rows = {}
    for line in lines:
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    if status not in (0, 1):
        raise RunFailed(f"{where}: signoff sim exited with {status}")
    if not rows:
        raise RunFailed(f"{where}: signoff sim printed no row line")
    if any(verdict == "not measured" for verdict, _ in rows.values()):
        raise RunFailed(f"{where}: a row was not measured")
    if status == 1 and not any(verdict == "missed" for verdict, _ in rows.values()):
        raise RunFailed(f"{where}: signoff sim failed with no missed row")
    return rows


def read_log(path):
    """Figures and log lines of one bench run, refused unless the bench finished."""
    try:
        figures, lines = runs.command_log(path)
    except runs.RunError as error:
        raise RunFailed(str(error)) from None
    if not figures:
        raise RunFailed(f"{path} holds no figure")
    return figures, lines


def bench_runs(out, bench, corner):
    """{condition: (figures, lines)} for every run of a bench at a corner."""
    runs = {}
    for log in sorted((ROOT / out / "spec" / bench).glob(f"{corner}*/command.log")):
        condition = log.parent.name[len(corner):].strip("_").replace("_", " ")
        runs[condition] = read_log(log)
    if not runs:
        raise RunFailed(f"{out}: no run of bench {bench} at {corner}")
    return runs


def run_one(corner, bench, schematic):
    out = FOLDER / f"{corner}.{bench}"
    status, lines = simulate(CONFIG, bench, corner, out, 0, 1, schematic)
    where = f"{bench} at {corner}"
    return read_rows(status, lines, where), bench_runs(out, bench, corner), netlists(lines, where)


def collect(corners, jobs, schematic):
    """Run every bench at every crossing, and return results and failures."""
    results, failures = {}, []
    tasks = [(corner, bench) for corner in corners for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, corner, bench, schematic): (corner, bench) for corner, bench in tasks}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            corner, bench = futures[future]
            try:
                results[corner, bench] = future.result()
                print(f"[{count}/{len(tasks)}] {bench} at {corner}: done", flush=True)
            except RunFailed as error:
                failures.append(str(error))
                print(f"[{count}/{len(tasks)}] {bench} at {corner}: FAILED, {error}", flush=True)
    return results, failures


def check_complete(corners, results, failures):
    """Every figure that a bench prints anywhere must be there at every crossing and condition."""
    for bench in BENCHES:
        expected = set()
        for corner in corners:
            if (corner, bench) in results:
                for condition, (figures, _) in results[corner, bench][1].items():
                    expected |= {(condition, name) for name in figures}
        for corner in corners:
            if (corner, bench) not in results:
                continue
            runs = results[corner, bench][1]
            found = {(condition, name) for condition, (figures, _) in runs.items() for name in figures}
            for condition, name in sorted(expected - found):
                failures.append(f"{bench} at {corner}: no figure {name}" + f" at {condition}" * bool(condition))


def codes_picked(corners, results, failures):
    """The trim code at each crossing, the same in every bench."""
    codes = {}
    for corner in corners:
        seen = set()
        for bench in BENCHES:
            for _, lines in results[corner, bench][1].values():
                seen |= {int(match.group(1)) for match in map(TRIMMED.match, lines) if match}
        if len(seen) != 1:
            failures.append(f"{corner}: the benches trimmed to codes {sorted(seen)}")
        codes[corner] = min(seen) if seen else None
    return codes


def out_of_saturation(corners, results):
    """[(corner, code, input current in uA, devices)] from the op bench's log."""
    found = []
    for corner in corners:
        listed = {}
        for _, lines in results[corner, "op"][1].values():
            for match in filter(None, map(SATURATION.match, lines)):
                listed[int(match.group(1)), float(match.group(2))] = match.group(3)
        if not listed:
            raise RunFailed(f"op at {corner}: the log has no saturation line")
        found += [(corner, code, current, devices) for (code, current), devices in sorted(listed.items())
                  if devices != "none"]
    return found


def number(value):
    return f"{value:.4g}"


def write_doc(crossings, results, codes, saturation, rows, doc=DOC):
    names = [corner["name"] for corner in crossings]
    stretch = {row["name"] for row in rows if row.get("stretch")}
    simulated = "; ".join(sorted({result[2] for result in results.values()}))
    lines = [
        "# piarxtia at the crossings of the corners",
        "",
        f"This file is generated by `make crossings`, here `{' '.join(['tools/crossings.py', *sys.argv[1:]])}`. "
        "Do not edit it.",
        "",
        "The sign-off corners pair slow devices with high resistors and fast devices with low ones. Here the "
        f"{', '.join(BENCHES[:-1])} and {BENCHES[-1]} benches run once at each of the {len(names)} crossings "
        f"below, with `signoff sim {CONFIG} BENCH --corner NAME`. Every bench trims the part at 27 C and 1.8 V at the "
        "crossing's process and resistor corner, and then measures at the crossing. signoff describes the "
        f"netlists as \"{simulated}\", and a drawn cell that it does not name there is simulated from its "
        "extracted netlist. You can add --schematic to the tool's arguments to simulate the schematics instead.",
        "",
        "## Crossings",
        "",
        "| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors | Code |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c['res']} | {codes[c['name']]} |"
              for c in crossings]

    # Rows as signoff judged them
    judged = {}
    for corner in names:
        for bench in BENCHES:
            for row, verdict in results[corner, bench][0].items():
                judged.setdefault(row, {})[corner] = verdict
    lines += ["", "## Specification rows", "",
              "signoff's own row lines give the verdicts below. A row that the specification holds at fewer "
              "corners is run here at every crossing too.", "",
              "| Row | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for row, verdicts in judged.items():
        marks = [("**missed**" if verdicts[c][0] == "missed" else verdicts[c][0]) if c in verdicts else "" for c in names]
        lines.append(f"| {row}{' (stretch)' * (row in stretch)} | " + " | ".join(marks) + " |")

    # Worst value of each row with a limit, from signoff's row lines
    bounds = {row["name"]: row for row in rows if "min" in row or "max" in row}
    lines += ["", "| Row | Limit | Worst | Where |", "|---|---|---|---|"]
    for row, verdicts in judged.items():
        if row not in bounds:
            continue
        worst = None
        for corner, (_, detail) in verdicts.items():
            match = WORST.match(detail)
            if not match:
                raise RunFailed(f"{row} at {corner}: unreadable row line {detail!r}")
            value = float(match.group(1))
            margin = min(value - bounds[row].get("min", -float("inf")), bounds[row].get("max", float("inf")) - value)
            if worst is None or margin < worst[0]:
                worst = (margin, f"{value:.4g} {match.group(2)}".strip(), match.group(3))
        limit = ", ".join(f"{word} {bounds[row][key]} {bounds[row].get('unit', '')}".strip()
                          for word, key in (("at least", "min"), ("at most", "max")) if key in bounds[row])
        lines.append(f"| {row}{' (stretch)' * (row in stretch)} | {limit} | {worst[1]} | {worst[2]} |")

    # Keep apart the misses of rows that the configuration holds at named corners only
    limited = {row["name"]: row for row in rows if "corners" in row}
    misses = [(row, corner, verdicts[corner][1]) for row, verdicts in judged.items() for corner in names
              if corner in verdicts and verdicts[corner][0] == "missed"]
    outside = [miss for miss in misses if miss[0] in limited and miss[1] not in limited[miss[0]]["corners"]]
    misses = [miss for miss in misses if miss not in outside]
    lines += ["", "### What failed", ""]
    if misses:
        lines += [f"- {row}{' (stretch)' * (row in stretch)} at {corner}: {detail}" for row, corner, detail in misses]
    else:
        lines.append("Every row was met at every crossing where the configuration holds it.")
    if outside:
        lines += ["", "These rows hold at named corners only, and were missed at crossings outside them:", ""]
        lines += [f"- {row} at {corner}: {detail}. The row holds at {', '.join(limited[row]['corners'])}, "
                  f"because {limited[row].get('reason', 'the configuration names no reason')}."
                  for row, corner, detail in outside]
    lines += [""]
    if saturation:
        lines += ["The op bench found these devices out of saturation (V_DS - V_dsat below zero, with current):", ""]
        lines += [f"- {corner}, code {code}, {current:g} uA: {devices}" for corner, code, current, devices in saturation]
    else:
        lines.append("The op bench found no device with current out of saturation at any crossing, code or input "
                     "current.")

    # Every figure at every crossing
    lines += ["", "## Figures", ""]
    for bench in BENCHES:
        lines += [f"### {bench}", "", "| Figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        keys = []
        for corner in names:
            for condition, (figures, _) in results[corner, bench][1].items():
                keys += [(condition, name) for name in figures if (condition, name) not in keys]
        for condition, name in keys:
            cells = [number(results[c, bench][1][condition][0][name]) for c in names]
            lines.append(f"| {name}{f' ({condition})' * bool(condition)} | " + " | ".join(cells) + " |")
        lines.append("")
    (ROOT / doc).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="signoff runs at once, one thread each")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics of drawn cells")
    parser.add_argument("--corners", help=f"comma-separated crossings, for a check; the record goes to {CHECK_DOC}")
    args = parser.parse_args()

    # Take the crossings that the project adds, in CI's configuration and in this one, not the locked corners
    crossings = [corner for path in (SIGNOFF_CONFIG, CONFIG)
                 for corner in tomllib.loads((ROOT / path).read_text()).get("corner", [])]
    if not crossings:
        print(f"error: neither {SIGNOFF_CONFIG} nor {CONFIG} names a corner")
        return 1
    doc = DOC
    if args.corners:
        asked = args.corners.split(",")
        unknown = sorted(set(asked) - {corner["name"] for corner in crossings})
        if unknown:
            print(f"error: {', '.join(unknown)} not among the crossings")
            return 1
        crossings = [corner for corner in crossings if corner["name"] in asked]
        doc = CHECK_DOC
    rows = spec_rows(CONFIG)
    names = [corner["name"] for corner in crossings]
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    print(f"{len(BENCHES)} benches at {len(names)} crossings, {args.jobs} at once", flush=True)

    results, failures = collect(names, max(1, args.jobs), args.schematic)
    if not failures:
        check_complete(names, results, failures)
    if failures:
        print("\n".join(["crossings FAILED:"] + failures))
        return 1
    codes = codes_picked(names, results, failures)
    try:
        saturation = out_of_saturation(names, results)
    except RunFailed as error:
        failures.append(str(error))
    if failures:
        print("\n".join(["crossings FAILED:"] + failures))
        return 1

    write_doc(crossings, results, codes, saturation, rows, doc)
    missed = sum(verdict[0] == "missed" for corner in names for bench in BENCHES
                 for verdict in results[corner, bench][0].values())
    print(f"wrote {doc}: {missed} missed rows, {len(saturation)} codes with a device out of saturation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
