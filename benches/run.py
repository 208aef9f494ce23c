#!/usr/bin/env python3
"""piarxtia command benches"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from piarxtia import eye, trim  # noqa: E402

BIT_PERIOD = 1e-9
EDGE = 80e-12
SWING = 20e-6
PATTERNS = 2
TRIM_TEMP = 27
TRIM_VDD = 1.8
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Devices of the signal path by their schematic names, each found by its cell, gate and channel nets,
# so that the fingers of a drawn cell's extracted netlist are found too
SIGNAL_PATH = {
    "xfe.xmcgi": ("xfe", "vg", {"in", "vcg"}),
    "xfe.xmcgr": ("xfe", "vg", {"srep", "vrep"}),
    "xpa.xm1": ("xpa", "vcg", {"vdn", "s1"}),
    "xpa.xm2": ("xpa", "vref", {"vdp", "s2"}),
    "xpa.xmt1": ("xpa", "vtail", {"s1", "vss"}),
    "xpa.xmt2": ("xpa", "vtail", {"s2", "vss"}),
    "xbuf.xmf1": ("xbuf", "vdp", {"vdd", "outp"}),
    "xbuf.xmf2": ("xbuf", "vdn", {"vdd", "outn"}),
    "xbuf.xmk1": ("xbuf", "vsf", {"outp", "vss"}),
    "xbuf.xmk2": ("xbuf", "vsf", {"outn", "vss"}),
}
SINKS = ("xpa.xmt1", "xpa.xmt2", "xbuf.xmk1", "xbuf.xmk2")
# Trim switches sit in triode by design, so the saturation check leaves them out
SWITCH_GATE = re.compile(r"trim\d")
# Bias devices below this current are left out of the bias margin
CARRYING = 100e-9
# Codes that a part reading low at code 8 can be trimmed to
TOP_CODES = (13, 14, 15)
SUPPLY_FIGURES = ("supply_gain", "supply_1meg", "supply_100meg", "supply_1g")

# Offset contributors: kit matching constants by their names in models_global.spice, and the steps
MISMATCH_MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
MISMATCH_RES = {"rbody": "sw_mm_sky130_fd_pr__res_high_po", "rhead": "sw_mm_sky130_fd_pr__res_generic_po_head"}
MOS_STEP = 1e-3
RES_STEP = 1e-3


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"# {message}", flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def spice_number(text):
    match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?\s*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


class Corner:
    """The corner that signoff runs, and its files."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this through signoff") from None
        self.iavg = spice_number(os.environ.get("SIGNOFF_IAVG", "0"))
        self.header_trim = self._retarget(self.header, TRIM_TEMP, TRIM_VDD)
        self.runs = 0

    @staticmethod
    def _retarget(header, temp, vdd):
        text, temps = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {temp}", header)
        text, vdds = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
        if temps != 1 or vdds != 1:
            raise BenchError("the corner header has no single .temp and .param vdd line to set for the trim")
        return text

    def deck(self, body, code, trim_conditions=False, fixture=None):
        header = self.header_trim if trim_conditions else self.header
        fixture = fixture or (ROOT / "benches" / "fixture.spice").read_text()
        return "\n".join([
            f"* piarxtia {self.name}",
            header,
            f".include {self.netlist}",
            f".include {ROOT / 'ip' / 'piarxtia.spice'}",
            f".param code={trim.check_code(code)}",
            fixture,
            body,
            ".end",
        ])

    def ngspice(self, text, name):
        """Run one deck, and return the "name = value" lines that it echoes."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        failure = re.search(r"(?im)^.*(error|transient op started|singular matrix|timestep too small).*$", output)
        if result.returncode != 0 or failure:
            where = failure.group(0).strip() if failure else f"exit status {result.returncode}"
            raise BenchError(f"ngspice {name}: {where}; see {self.folder / (name + '.log')}")
        values = {}
        for line in output.splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match.group(1).startswith("r_"):
                try:
                    values[match.group(1)[2:]] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"ngspice {name}: unreadable value in {line.strip()!r}") from None
        return values, output


CONTROL = """.control
set num_threads=1
{commands}
.endc"""


def control(*commands):
    return CONTROL.format(commands="\n".join(commands))


def expect(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def dc_reading(corner, code, current, trim_conditions):
    body = "\n".join([
        f"IPD 0 pda dc {current:.6g}",
        control("op", "let vdiff = v(outp) - v(outn)", 'echo "r_vdiff = $&vdiff"'),
    ])
    tag = "trim27" if trim_conditions else "dc"
    values, _ = corner.ngspice(corner.deck(body, code, trim_conditions), f"{tag}_c{code}_{current * 1e6:g}u")
    return expect(values, ["vdiff"], f"code {code} at {current * 1e6:g} uA")[0]


def run_trim(corner):
    """Trim at 27 C and 1.8 V at the corner's process; return the result."""
    log(f"trim at {TRIM_TEMP} C, {TRIM_VDD} V, {corner.name} process")
    result = trim.trim(lambda code, current: dc_reading(corner, code, current, True))
    log(f"trimmed to code {result.code}: {result.tz_default_dbohm:.2f} dBOhm at code 8, "
        f"{result.tz_trimmed_dbohm:.2f} dBOhm after trim")
    return result


def photodiode(corner):
    return f"IPD 0 pda dc {corner.iavg:.6g} ac 1"


def bench_trim(corner):
    # A part that the trim refuses leaves the tester at the default code, so it is measured there
    try:
        result = run_trim(corner)
        code, tz_default27, accepted = result.code, result.tz_default_dbohm, 1
    except trim.TrimError as refusal:
        log(f"the trim refused the part, which keeps code {trim.DEFAULT_CODE}: {refusal}")
        code, accepted = trim.DEFAULT_CODE, 0
        tz_default27 = trim.dbohm(trim.transimpedance(
            lambda code, current: dc_reading(corner, code, current, True), trim.DEFAULT_CODE))
    log(f"transimpedance at the corner ({corner.name})")

    def measure(code, current):
        return dc_reading(corner, code, current, False)

    figure("trim_accepted", accepted)
    figure("code", code)
    figure("tz_default27_dbohm", tz_default27)
    figure("tz_trimmed_dbohm", trim.dbohm(trim.transimpedance(measure, code)))
    untrimmed = trim.transimpedance(measure, trim.DEFAULT_CODE)
    figure("tz_untrimmed_dbohm", trim.dbohm(untrimmed))
    offset = measure(trim.DEFAULT_CODE, 0.0)
    figure("offset_untrimmed_mv", 1e3 * offset)
    figure("offset_untrimmed_ua", 1e6 * offset / untrimmed)
    offset_contributors(corner, untrimmed)


def read_subcircuits(paths):
    """{subcircuit: [instance line as lower-case fields]} for the X lines of every subcircuit in paths."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            fields = line.split("$")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            word = fields[0].lower()
            if word == ".subckt":
                # Keep the first definition of a subcircuit, as ngspice does
                name = fields[1].lower()
                current = [] if name in subcircuits else subcircuits.setdefault(name, [])
            elif word == ".ends":
                current = None
            elif current is not None and word.startswith("x"):
                current.append([field.lower() for field in fields])
    return subcircuits


def flat_devices(corner):
    """Every kit device under XDUT as (path, model, nets, parameters, m), with the nets named in its own cell."""
    subcircuits = read_subcircuits((corner.netlist, ROOT / "ip" / "piarxtia.spice"))
    found = []

    def expand(name, prefix, mult, depth):
        if depth > 10:
            raise BenchError(f"subcircuit {name} nests too deep")
        for fields in subcircuits[name]:
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            words = [field for field in fields[1:] if "=" not in field]
            here = mult * spice_number(params.get("m", "1"))
            if words[-1] in subcircuits:
                expand(words[-1], f"{prefix}.{fields[0]}", here, depth + 1)
            elif words[-1].startswith("sky130_fd_pr__"):
                found.append((f"{prefix}.{fields[0]}", words[-1], words[:-1], params, here))

    if "piarxtia" not in subcircuits:
        raise BenchError("no subcircuit piarxtia in the netlists")
    expand("piarxtia", "xdut", 1.0, 0)
    return found


def kit_devices(corner):
    """Every MOS and res_high_po under XDUT as {ngspice name: (kind, model, w, l, m, group)}.

    A group holds the parallel fingers of one device: the same cell, model and nets.
    """
    found = {}
    for path, model, words, params, mult in flat_devices(corner):
        size = [spice_number(params.get(key, "1")) for key in ("w", "l")]
        group = device_key(path.split(".")[1], model, words)
        if model in MISMATCH_MOS:
            found[f"m.{path}.m{model}"] = ("mos", model, *size, mult, group)
        elif model == "sky130_fd_pr__res_high_po":
            for part in ("rbody", "rhead"):
                found[f"r.{path}.{part}"] = (part, model, *size, mult, group)
        elif fixed := re.fullmatch(r"sky130_fd_pr__res_high_po_(\d)p(\d\d)", model):
            # Extracted resistors take the kit's fixed-width wrappers, whose resistor is x0
            width = float(f"{fixed.group(1)}.{fixed.group(2)}")
            for part in ("rbody", "rhead"):
                found[f"r.{path}.x0.{part}"] = (part, model, width, size[1], mult, group)
    if not any(kind == "mos" for kind, *_ in found.values()):
        raise BenchError("offset: no MOS devices found under xdut")
    return found


def mos_nets(corner):
    """{device as `show` names it: (cell, gate net, channel nets)} for every MOS under XDUT."""
    nets = {}
    for path, model, words, _, _ in flat_devices(corner):
        if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
            parts = path.split(".")[1:3]
            nets[".".join(parts)] = (parts[0], words[1], {words[0], words[2]})
    return nets


def matching_constants(corner):
    match = re.search(r"(?m)^\.include\s+(\S*models_global\.spice)\s*$", corner.header)
    if not match:
        raise BenchError("offset: the corner header includes no models_global.spice")
    text = Path(match.group(1)).read_text()
    constants = {}
    for name in [f"sw_mm_vth0_{model}" for model in MISMATCH_MOS] + list(MISMATCH_RES.values()):
        found = re.search(rf"(?m)^\+\s*{name}\s*=\s*([-+.\deE]+)", text)
        if not found:
            raise BenchError(f"offset: {name} is not in {match.group(1)}")
        constants[name] = float(found.group(1))
    return constants


def sigma_of(device, constants):
    """One sigma of a device's mismatch: threshold in V for a MOS, relative value for a resistor part."""
    kind, model, w, l, *_ = device
    # The kit draws once for an instance and leaves its m out, which the mismatch samples confirm
    if kind == "rbody":
        return constants[MISMATCH_RES[kind]] / math.sqrt(w * l)
    if kind == "rhead":
        return constants[MISMATCH_RES[kind]] / math.sqrt(w)
    sigma = constants[f"sw_mm_vth0_{model}"] / math.sqrt(w * l)
    # The plain nfet_01v8 scales its whole delvto, the draw included, by these size terms
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)
    return sigma


def offset_contributors(corner, ohm):
    """Log the largest input-referred offset contributors at the default code in the dark."""
    if os.environ.get("SIGNOFF_SEED"):
        log("offset contributors: left to the run without mismatch")
        return
    devices = kit_devices(corner)
    constants = matching_constants(corner)
    keys = {name: f"k{index}" for index, name in enumerate(devices)}

    # Start every stepped .op from the nominal node voltages, because each .op from zero takes ten times longer
    _, output = corner.ngspice(corner.deck("\n".join(["IPD 0 pda dc 0", control("op", "print all")]),
                                           trim.DEFAULT_CODE), "offset_nodes")
    nodes = re.findall(r"(?m)^([^\s#=]+) = (\S+)$", output)
    if not nodes:
        raise BenchError("offset: .op printed no node voltage")
    nodeset = ".nodeset " + " ".join(f"v({node})={spice_number(value):.9g}" for node, value in nodes)

    # Step each parameter once from the same operating point and restore it
    commands = ["op", "let vdiff = v(outp) - v(outn)", 'echo "r_base = $&vdiff"']
    for name, key in keys.items():
        parameter = "delvto" if devices[name][0] == "mos" else "resistance"
        stepped = f"base + {MOS_STEP:g}" if parameter == "delvto" else f"base * {1 + RES_STEP:g}"
        commands += [
            f"let base = @{name}[{parameter}]",
            f"let stepped = {stepped}",
            "set restore = $&base",
            f"alter @{name}[{parameter}] = $&stepped",
            "op",
            "let vdiff = v(outp) - v(outn)",
            f'echo "r_{key} = $&vdiff"',
            f"alter @{name}[{parameter}] = $restore",
        ]
    # Tighten the tolerances for this deck alone, because a step moves the output by microvolts
    body = "\n".join(["IPD 0 pda dc 0", ".option reltol=1e-7 vntol=1e-10 abstol=1e-15", nodeset, control(*commands)])
    values, _ = corner.ngspice(corner.deck(body, trim.DEFAULT_CODE), "offset_steps")
    base = expect(values, ["base"], "offset")[0]
    steps = expect(values, list(keys.values()), "offset")

    # Add up the parts of each resistor and the fingers of each device
    variance, members, fingers = {}, {}, 0.0
    for (name, device), stepped in zip(devices.items(), steps):
        step = MOS_STEP if device[0] == "mos" else RES_STEP
        volts = (stepped - base) / step * sigma_of(device, constants)
        group = device[5]
        variance[group] = variance.get(group, 0.0) + volts ** 2
        members.setdefault(group, set()).add(re.sub(r"^[mr]\.xdut\.|\.m?sky130\w*$|(\.x0)?\.r(body|head)$", "", name))
        fingers += volts ** 2 / device[4]
    total = math.sqrt(sum(variance.values()))
    if not total > 0:
        raise BenchError("offset: no parameter step moved the output")

    schematic = schematic_names(corner)

    def label(group):
        names = sorted(members[group])
        known = {schematic.get(name, name) for name in names}
        if len(names) == 1:
            return known.pop()
        if len(known) == 1:
            return f"{known.pop()} ({len(names)} fingers)"
        nets = "-".join(sorted(group[-1])) + (f" gate {group[2]}" if len(group) == 4 else "")
        return f"{names[0]} ({len(names)} fingers, {nets})"

    log("input-referred offset by device at code 8 in the dark, 1 sigma: the output step of a "
        f"{MOS_STEP * 1e3:g} mV delvto or {RES_STEP * 100:g} % resistance step in .op, times the sigma "
        "that the kit draws for the instance")
    for group, power in sorted(variance.items(), key=lambda item: -item[1])[:10]:
        log(f"  {label(group):36s} {1e6 * math.sqrt(power) / ohm:7.3f} uA  {1e3 * math.sqrt(power):7.3f} mV  "
            f"{100 * power / total ** 2:5.1f} %")
    log(f"  {'total':36s} {1e6 * total / ohm:7.3f} uA  {1e3 * total:7.3f} mV  (3 sigma {3e6 * total / ohm:.2f} uA)")
    log(f"  with a draw for each of an instance's m fingers, as on silicon: {1e6 * math.sqrt(fingers) / ohm:.3f} uA")


def fixture_with_supply(source):
    """The bench fixture with the value of its vdd source replaced."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture, count = re.subn(r"(?m)^VSUP supply 0 \{vdd\}$", f"VSUP supply 0 {source}", fixture)
    if count != 1:
        raise BenchError("the fixture's supply line was not found")
    return fixture


def eye_deck(corner, code, name, supply_step=None):
    bits = eye.prbs7(PATTERNS * eye.PRBS7_PERIOD)
    points = eye.pwl_points(bits, BIT_PERIOD, EDGE, corner.iavg - SWING / 2, corner.iavg + SWING / 2)
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    stop = len(bits) * BIT_PERIOD
    fixture = None
    if supply_step:
        at, step = supply_step
        fixture = fixture_with_supply(f"pwl(0 {{vdd}} {at:g} {{vdd}} {at + EDGE:g} {{vdd+{step:g}}})")
    body = "\n".join([
        f"IPD 0 pda pwl({pwl})",
        control(f"tran 2p {stop:g} 0 10p",
                f"wrdata {name}.txt v(outp) v(outn)",
                'echo "r_done = 1"'),
    ])
    values, _ = corner.ngspice(corner.deck(body, code, fixture=fixture), name)
    expect(values, ["done"], name)
    time, differential = eye.read_waveform(corner.folder / f"{name}.txt")
    window = (eye.PRBS7_PERIOD * BIT_PERIOD, stop)
    return eye.eye_opening(time, differential, bits, BIT_PERIOD, 0.0, window)


def bench_eye(corner):
    result = run_trim(corner)
    log(f"1 Gb/s PRBS7, 20 uA pp about {corner.iavg * 1e6:g} uA, eye read on the second pattern")
    opening = eye_deck(corner, result.code, "eye")
    figure("eye_mv", opening.opening * 1e3)
    figure("eye_delay_ps", opening.delay * 1e12)


def analysis(corner, code, name, commands, names):
    """Run the photodiode at its average current through one analysis, and read back names."""
    body = "\n".join([photodiode(corner), control(*commands, *(f'echo "r_{n} = $&{n}"' for n in names))])
    values, output = corner.ngspice(corner.deck(body, code), name)
    return expect(values, names, name), output


def bench_bw(corner):
    result = run_trim(corner)
    log("AC transimpedance to 20 GHz")
    (tz_low, f3db, peaking), _ = analysis(corner, result.code, "bw", [
        "ac dec 40 1e6 20e9",
        "let tz = db(v(outp) - v(outn))",
        "meas ac tz_low find tz at=1e6",
        "meas ac tz_peak max tz",
        "let tz_edge = tz_low - 3",
        "meas ac f3db when tz=tz_edge fall=last",
        "let f3db_mhz = f3db / 1e6",
        "let peaking_db = tz_peak - tz_low",
    ], ["tz_low", "f3db_mhz", "peaking_db"])
    figure("tz_ac_dbohm", tz_low)
    figure("f3db_mhz", f3db)
    figure("peaking_db", peaking)


def bench_zin(corner):
    result = run_trim(corner)
    log("input impedance, 1 kHz to 500 MHz")
    (zin_max, zin_low), _ = analysis(corner, result.code, "zin", [
        "ac dec 40 1e3 500e6",
        "let zin = abs(v(in) / i(vpin))",
        "meas ac zin_max max zin",
        "meas ac zin_low find zin at=1e3",
    ], ["zin_max", "zin_low"])
    figure("zin_max_ohm", zin_max)
    figure("zin_dc_ohm", zin_low)


def bench_noise(corner):
    result = run_trim(corner)
    log("input-referred noise, 10 kHz to 1 GHz")
    (inoise, onoise), output = analysis(corner, result.code, "noise", [
        "noise v(outp, outn) ipd dec 40 1e4 1e9 1",
        "setplot noise2",
        "let inoise = inoise_total",
        "let onoise = onoise_total",
        "print all",
    ], ["inoise", "onoise"])
    figure("irn_ua", inoise * 1e6)
    noise_summary(output, onoise, inoise, schematic_names(corner))


def device_key(cell, model, words):
    """What identifies a device across the schematic and the extracted netlist: cell, kind and nets."""
    if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
        return cell, model, words[1], frozenset((words[0], words[2]))
    if model.startswith("sky130_fd_pr__res_high_po"):
        return cell, "res_high_po", frozenset(words[:2])
    return None


def schematic_names(corner):
    """{device path as ngspice names it, less xdut: schematic name} for every finger of a drawn cell."""
    schematic = {}
    for instance, cell in (("xfe", "frontend"), ("xpa", "postamp")):
        for fields in read_subcircuits([ROOT / "ip" / f"{cell}.spice"])[cell]:
            words = [field for field in fields[1:] if "=" not in field]
            key = device_key(instance, words[-1], words[:-1])
            if key:
                schematic[key] = f"{instance}.{fields[0]}"
    names = {}
    for path, model, words, _, _ in flat_devices(corner):
        cell = path.split(".")[1]
        key = device_key(cell, model, words)
        if cell in ("xfe", "xpa") and key in schematic:
            names[path.split(".", 1)[1]] = schematic[key]
    return names


def noise_summary(output, onoise, inoise, names):
    """Print each device's share of the output noise, referred to the input, with the fingers of a device summed."""
    shares = {}
    for match in re.finditer(r"(?m)^onoise_total[._](\S+?) = (\S+)$", output):
        name = match.group(1)
        if re.search(r"\.(id|1overf|rg|rd|rs|igs|igd|igb)$|_thermal$|_flicker$", name):
            continue
        device = re.sub(r"^[mr]\.xdut\.|\.msky130\w*$|\.rbody$|\.rhead$", "", name)
        # Extracted resistors are the kit's fixed-width wrappers around x0
        device = re.sub(r"\.x0$", "", device)
        device = names.get(device, device)
        shares[device] = shares.get(device, 0.0) + float(match.group(2)) ** 2
    if not shares:
        raise BenchError("noise: no per-device contributions in the ngspice output")
    scale = (inoise / onoise) ** 2
    log("input-referred noise by device, uA^2 (share of the total)")
    for device, power in sorted(shares.items(), key=lambda item: -item[1])[:16]:
        log(f"  {device:24s} {power * scale * 1e12:8.4f}  {100 * power / onoise ** 2:5.1f} %")


def operating_point(corner, code, tag, table=True):
    body = "\n".join([
        "IPD 0 pda dc 0",
        control("op",
                'echo "r_vin = $&v(in)"',
                "let headroom = v(vdd) - v(ibias)",
                'echo "r_ibias_headroom = $&headroom"',
                "let mirror = v(vdd) - v(ibias) - abs(@m.xpm2.msky130_fd_pr__pfet_01v8[vdsat])",
                'echo "r_mirror_margin = $&mirror"',
                "show m : vgs vds vdsat id"),
    ])
    values, output = corner.ngspice(corner.deck(body, code), f"op_{tag}")
    devices = show_table(output)
    nets = mos_nets(corner)
    missing = [name for name in devices if name not in nets]
    if missing:
        raise BenchError(f"op: no nets in the netlist for {', '.join(missing[:5])}")

    # Worst finger of each signal-path device
    margins, fingers = {}, {}
    for name, v in devices.items():
        for role, signature in SIGNAL_PATH.items():
            if nets[name] == signature and (role not in margins or abs(v["vds"]) - abs(v["vdsat"]) < margins[role]):
                margins[role], fingers[role] = abs(v["vds"]) - abs(v["vdsat"]), name
    if len(margins) != len(SIGNAL_PATH):
        raise BenchError(f"op: found {len(margins)} of the {len(SIGNAL_PATH)} signal-path devices")
    sinks = {name: margins[name] for name in margins if name in SINKS}

    def which(role):
        return role if fingers[role] == role else f"{role} ({fingers[role]})"

    worst = min(margins, key=margins.get)
    log(f"code {code}: tightest signal-path device {which(worst)} at {margins[worst]:.3f} V")
    tightest_sink = min(sinks, key=sinks.get)
    log(f"code {code}: tightest tail or follower sink {which(tightest_sink)} at {sinks[tightest_sink]:.3f} V")

    # Bias devices that carry current
    bias = {name: abs(v["vds"]) - abs(v["vdsat"]) for name, v in devices.items()
            if name.startswith("xbias.") and abs(v["id"]) > CARRYING}
    if not bias:
        raise BenchError(f"op: no bias device carries more than {CARRYING * 1e9:g} nA")
    worst_bias = min(bias, key=bias.get)
    log(f"code {code}: tightest bias device {worst_bias} at {bias[worst_bias]:.3f} V")

    # Saturation of every device that carries current
    switches = {name for name in devices if SWITCH_GATE.fullmatch(nets[name][1])}
    out = {name: abs(v["vds"]) - abs(v["vdsat"]) for name, v in devices.items()
           if name not in switches and abs(v["id"]) > CARRYING and abs(v["vds"]) < abs(v["vdsat"])}
    listed = ", ".join(f"{name} {margin:.3f} V" for name, margin in sorted(out.items(), key=lambda item: item[1]))
    log(f"code {code}: out of saturation: {listed or 'none'}")

    if table:
        for name, v in sorted(devices.items()):
            if name not in switches:
                log(f"  {name:18s} id {v['id'] * 1e6:8.2f} uA  vgs {v['vgs']:6.3f}  vds {v['vds']:6.3f}  "
                    f"vdsat {v['vdsat']:6.3f}  margin {abs(v['vds']) - abs(v['vdsat']):6.3f}")
    vin, headroom, mirror = expect(values, ["vin", "ibias_headroom", "mirror_margin"], "op")
    return {
        "vin_v": vin,
        "ibias_headroom_v": headroom,
        "mirror_margin_v": mirror,
        "path_margin_v": margins[worst],
        "sink_margin_v": min(sinks.values()),
        "vgs_max_v": max(abs(v["vgs"]) for v in devices.values()),
        "vds_max_v": max(abs(v["vds"]) for v in devices.values()),
        "bias_margin_v": bias[worst_bias],
    }


def show_table(output):
    """Read ngspice's `show m` blocks into {device: {parameter: value}}."""
    devices = {}
    names = None
    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = [".".join(re.sub(r"^m\.xdut\.", "", name).split(".")[:2]) for name in fields[1:]]
            for name in names:
                devices.setdefault(name, {})
        elif names and fields[0] in ("vgs", "vds", "vdsat", "id"):
            if len(fields) != len(names) + 1:
                raise BenchError(f"op: unreadable show line {line!r}")
            for name, value in zip(names, fields[1:]):
                devices[name][fields[0]] = float(value)
    devices = {name: v for name, v in devices.items() if name.startswith(("xfe.", "xpa.", "xbuf.", "xbias."))}
    for name, v in devices.items():
        if set(v) != {"vgs", "vds", "vdsat", "id"}:
            raise BenchError(f"op: incomplete values for {name}")
    if not devices:
        raise BenchError("op: ngspice printed no device table")
    return devices


def bench_op(corner):
    result = run_trim(corner)
    log(f"operating point at the default code and at the trimmed code {result.code}")
    default = operating_point(corner, trim.DEFAULT_CODE, "default")
    trimmed = operating_point(corner, result.code, "trimmed")
    log(f"tails and follower sinks at codes {', '.join(map(str, TOP_CODES))}")
    top = {code: operating_point(corner, code, f"code{code}", table=False) for code in TOP_CODES}
    figure("code", result.code)
    for name, value in trimmed.items():
        figure(name, value)
    for name, value in default.items():
        figure(f"{name}_default", value)
    for code, values in top.items():
        figure(f"sink_margin_code{code}_v", values["sink_margin_v"])
    figure("sink_margin_top_v", min(values["sink_margin_v"] for values in top.values()))



def bench_supply(corner):
    result = run_trim(corner)
    log("differential output per volt of supply, 1 MHz to 1 GHz")
    fixture = fixture_with_supply("dc {vdd} ac 1")
    body = "\n".join([
        f"IPD 0 pda dc {corner.iavg:.6g}",
        control("ac dec 40 1e6 1e9",
                "let gain = db((v(outp) - v(outn)) / v(vdd))",
                "meas ac supply_gain max gain",
                "meas ac supply_1meg find gain at=1e6",
                "meas ac supply_100meg find gain at=1e8",
                "meas ac supply_1g find gain at=1e9",
                *(f'echo "r_{name} = $&{name}"' for name in SUPPLY_FIGURES)),
    ])
    values, _ = corner.ngspice(corner.deck(body, result.code, fixture=fixture), "supply_ac")
    for name, value in zip(SUPPLY_FIGURES, expect(values, SUPPLY_FIGURES, "supply")):
        figure(f"{name}_db", value)
    log("eye with a 10 mV step on vdd at 150 ns")
    opening = eye_deck(corner, result.code, "supply_eye", supply_step=(150e-9, 0.01))
    figure("eye_step_mv", opening.opening * 1e3)


BENCHES = {
    "trim": bench_trim,
    "eye": bench_eye,
    "bw": bench_bw,
    "zin": bench_zin,
    "noise": bench_noise,
    "op": bench_op,
    "supply": bench_supply,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        corner = Corner()
        BENCHES[argv[1]](corner)
    except (BenchError, trim.TrimError, eye.EyeError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    log(f"{corner.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
