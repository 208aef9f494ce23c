#!/usr/bin/env python3
"""Branch currents of the drawn core"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import run  # noqa: E402
import runs  # noqa: E402

FOLDER = ROOT / "build" / "currents"
TABLE = ROOT / "tests" / "cases" / "layout_currents.txt"
# A load branch carries most at the highest code that leaves its switch on, and the fixed legs at 15.
# The op bench adds codes 8, 13, 14 and 15 to the code it is given.
FIXED_CODES = ("7", "11")
EXPECTED_CODES = {7, 8, 11, 13, 14, 15}
JOBS = 2
SIDES = {"in": ("in", "vcg", "i"), "rep": ("srep", "vrep", "r")}


class CurrentError(RuntimeError):
    pass


def show_currents(text):
    """{device: drain current in A} from the `show m` blocks of an ngspice log, read as the op bench reads them."""
    try:
        return {name: values["id"] for name, values in run.show_table(text).items()}
    except run.BenchError as error:
        raise CurrentError(str(error)) from None


def deck_code(text):
    found = re.findall(r"(?m)^\.param code=(\d+)\s*$", text)
    if len(found) != 1:
        raise CurrentError(f"the deck sets the code {len(found)} times")
    return int(found[0])


def deck_photocurrent(text):
    found = re.findall(r"(?m)^\.param iavg=(\S+)\s*$", text)
    if len(found) != 1:
        raise CurrentError(f"the deck sets the photocurrent {len(found)} times")
    return run.spice_number(found[0])


def mos_devices(netlist):
    """{device as `show` names it: (cell, model, nets)} for every MOS under the top level."""
    devices = {}
    for path, model, words, _, _ in run.flat_devices(SimpleNamespace(netlist=netlist)):
        if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
            devices[".".join(path.split(".")[1:3])] = (path.split(".")[1], model, words)
    return devices


def branch_currents(currents, devices):
    """Currents in mA of the paths that the layout test checks, from the MOS drain currents.

    Every figure is a magnitude. The fixed legs carry the CG current less the switches' own,
    and the replica's sink adds what the offset loop puts into srep.
    """
    def total(cell, gate, channel):
        found = [abs(currents[name]) for name, (where, _, nets) in devices.items()
                 if where == cell and nets[1] == gate and {nets[0], nets[2]} == channel and name in currents]
        if not found:
            raise CurrentError(f"no device of {cell} with gate {gate} between {' and '.join(sorted(channel))}")
        return sum(found) * 1e3

    paths = {}
    for side, (source, drain, suffix) in SIDES.items():
        cg = total("xfe", "vg", {source, drain})
        switches = [total("xfe", f"trim{bit}", {"vdd", f"nb{bit}{suffix}"}) for bit in range(4)]
        paths[f"fe_cg_{side}"] = cg
        for bit, current in enumerate(switches):
            paths[f"fe_branch{bit}_{side}"] = current
        paths[f"fe_fix_{side}"] = cg - sum(switches)
        if paths[f"fe_fix_{side}"] <= 0:
            raise CurrentError(f"the {side} switches carry more than the CG device")
        paths[f"fe_sink_{side}"] = cg

    # Add the offset loop's net current into srep
    injected = 0.0
    for name, (where, model, nets) in devices.items():
        if where != "xdcoc" or "srep" not in (nets[0], nets[2]) or name not in currents:
            continue
        into = currents[name] if "pfet" in model else -currents[name]
        injected += into if nets[0] == "srep" else -into
    paths["fe_sink_rep"] += injected * 1e3
    paths["fe_vdd"] = paths["fe_cg_in"] + paths["fe_cg_rep"]
    paths["fe_vss"] = paths["fe_sink_in"] + paths["fe_sink_rep"]

    paths["pa_pair1"] = total("xpa", "vcg", {"vdn", "s1"})
    paths["pa_pair2"] = total("xpa", "vref", {"vdp", "s2"})
    paths["pa_tail1"] = total("xpa", "vtail", {"s1", "vss"})
    paths["pa_tail2"] = total("xpa", "vtail", {"s2", "vss"})
    paths["pa_vdd"] = paths["pa_pair1"] + paths["pa_pair2"]
    paths["pa_vss"] = paths["pa_tail1"] + paths["pa_tail2"]

    paths["bf_follower1"] = total("xbuf", "vdp", {"vdd", "outp"})
    paths["bf_follower2"] = total("xbuf", "vdn", {"vdd", "outn"})
    paths["bf_sink1"] = total("xbuf", "vsf", {"outp", "vss"})
    paths["bf_sink2"] = total("xbuf", "vsf", {"outn", "vss"})
    paths["bf_vdd"] = paths["bf_follower1"] + paths["bf_follower2"]
    paths["bf_vss"] = paths["bf_sink1"] + paths["bf_sink2"]

    paths.update(bias_currents(currents, devices, total))
    return paths


def bias_currents(currents, devices, total):
    """The bias block's paths in mA: its supplies and the branch that each copy feeds.

    The drawn mirrors are many fingers, so each branch is the sum over the devices on its nets.
    """
    def through(net, kind):
        found = [abs(currents[name]) for name, (where, model, nets) in devices.items()
                 if where == "xbias" and kind in model and net in (nets[0], nets[2]) and name in currents]
        if not found:
            raise CurrentError(f"no {kind} of the bias block on {net}")
        return sum(found) * 1e3

    paths = {
        "bias_ibias": total("xbias", "ibias", {"nr1", "vss"}),
        "bias_gate_stack": total("xbias", "vgx", {"vgx", "ng"}),
        "bias_tail": through("tx", "pfet"),
        "bias_shift": total("xbias", "ibias", {"gt", "vss"}),
        "bias_follower": through("fx", "pfet"),
        "bias_loop": through("idc", "pfet"),
        "bias_cascode_bias": total("xbias", "vcn", {"vcn", "vss"}),
        "bias_sense": through("ibt", "nfet"),
    }

    # The cascode bias resistor from vdd feeds the vcn diode; the gate stack leaves through its resistors
    paths["bias_vdd"] = through("vdd", "pfet") + paths["bias_cascode_bias"]
    paths["bias_vss"] = through("vss", "nfet") + paths["bias_gate_stack"]
    return paths


def dcoc_currents(currents, devices):
    """The offset loop's paths in mA, each the sum over the fingers on its nets.

    The degeneration resistors return the reference, the sink and the V-to-I device to vss.
    """
    def total(gate, channel):
        found = [abs(currents[name]) for name, (where, _, nets) in devices.items()
                 if where == "xdcoc" and nets[1] == gate and {nets[0], nets[2]} == channel and name in currents]
        if not found:
            raise CurrentError(f"no device of dcoc with gate {gate} between {' and '.join(sorted(channel))}")
        return sum(found) * 1e3

    def through(net, kind):
        return sum(abs(currents[name]) for name, (where, model, nets) in devices.items()
                   if where == "xdcoc" and kind in model and net in (nets[0], nets[2]) and name in currents) * 1e3

    paths = {
        "dcoc_inject": total("nv", {"srep", "vdd"}),
        "dcoc_mirror": total("nv", {"nv", "vdd"}),
        "dcoc_sink": total("idc", {"srep", "ns"}),
        "dcoc_reference": total("idc", {"idc", "nr"}),
        "dcoc_vtoi": total("y", {"nv", "nvs"}),
        "dcoc_sense": total("ibt", {"ibt", "vdd"}),
        "dcoc_tail": total("ibt", {"tail", "vdd"}),
        "dcoc_vdd": through("vdd", "pfet"),
    }
    paths["dcoc_vss"] = through("vss", "nfet") + paths["dcoc_reference"] + paths["dcoc_sink"] + paths["dcoc_vtoi"]
    return paths


def read_run(folder):
    """{code: paths} of every operating point in one op run folder.

    The other leaves' paths come from the operating points in the dark. The offset loop's are the largest over
    every photocurrent that the op bench runs at a code, because its injection grows with the light.
    """
    netlists = list(folder.glob("spec/op/*/cells.spice"))
    if len(netlists) != 1:
        raise CurrentError(f"{folder}: {len(netlists)} op run folders where one is expected")
    here = netlists[0].parent
    devices = mos_devices(netlists[0])
    found, loop = {}, {}
    for deck in sorted(here.glob("op_*.sp")):
        text = deck.read_text()
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise CurrentError(f"{log} is missing")
        code = deck_code(text)
        currents = show_currents(log.read_text())
        worst = loop.setdefault(code, {})
        for name, value in dcoc_currents(currents, devices).items():
            worst[name] = max(worst.get(name, 0.0), value)
        if deck_photocurrent(text) != 0:
            continue
        if code in found:
            raise CurrentError(f"{here}: two operating points in the dark at code {code}")
        found[code] = branch_currents(currents, devices)
    if not found:
        raise CurrentError(f"{here}: no operating point")
    for code, paths in found.items():
        paths.update(loop[code])
    return found


def merge(corner, runs_found):
    """One set of paths a code, refusing runs that disagree on a code they share."""
    merged = {}
    for found in runs_found:
        for code, paths in found.items():
            if code in merged:
                for name, value in paths.items():
                    if abs(value - merged[code][name]) > 1e-3 * max(abs(value), 1e-3):
                        raise CurrentError(f"{corner} code {code}: {name} differs between runs")
            else:
                merged[code] = paths
    missing = EXPECTED_CODES - set(merged)
    if missing:
        raise CurrentError(f"{corner}: no operating point at codes {sorted(missing)}")
    return merged


def write_table(path, results, corners, commit):
    codes = sorted({code for merged in results.values() for code in merged})
    lines = [
        "# Generated by tools/currents.py from the op bench, do not edit",
        f"# command: signoff sim -j 1 signoff/piarxtia.toml op --corner CORNER, with PIARXTIA_CODE "
        f"{' and '.join(FIXED_CODES)}, photocurrent 0, and -40, 50 and 90 uA for the dcoc paths",
        f"# corners: {' '.join(corners)}",
        f"# codes: {' '.join(map(str, codes))}",
        f"# commit: {commit}",
        "# every leaf from its extracted layout; currents in mA",
        "# dcoc paths: the largest over the photocurrents that the op bench runs at that code",
        "corner code path current_ma",
    ]
    for corner in corners:
        for code in codes:
            for name, value in results[corner][code].items():
                lines.append(f"{corner} {code} {name} {value:.5f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", help="default: every corner of signoff/piarxtia.toml")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args()
    corners = args.corners or runs.corner_names()
    commit = runs.commit()
    FOLDER.mkdir(parents=True, exist_ok=True)

    # Run the op bench twice at every corner, two runs at a time
    jobs = [(corner, code) for corner in corners for code in FIXED_CODES]

    def one(job):
        corner, code = job
        tag = f"{corner}.code{code}"
        runs.simulate(FOLDER, "op", corner, tag, "--samples", "0", env={"PIARXTIA_CODE": code})
        return job, read_run(FOLDER / tag)

    with ThreadPoolExecutor(JOBS) as pool:
        done = dict(pool.map(one, jobs))

    # Merge the codes of each corner and write the table
    results = {corner: merge(corner, [done[corner, code] for code in FIXED_CODES]) for corner in corners}
    write_table(Path(args.table), results, corners, commit)
    for corner in corners:
        worst = max(results[corner].items(), key=lambda item: item[1]["fe_fix_in"])
        runs.log(f"{corner}: fixed leg {worst[1]['fe_fix_in']:.3f} mA at code {worst[0]}, "
                 f"postamp vss {max(paths['pa_vss'] for paths in results[corner].values()):.3f} mA, "
                 f"bias vss {max(paths['bias_vss'] for paths in results[corner].values()):.3f} mA, "
                 f"buffer vss {max(paths['bf_vss'] for paths in results[corner].values()):.3f} mA, "
                 f"dcoc injection {max(paths['dcoc_inject'] for paths in results[corner].values()):.3f} mA")
    runs.log(f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CurrentError, runs.RunError, run.BenchError) as error:
        print(f"currents: {error}", file=sys.stderr)
        sys.exit(1)
