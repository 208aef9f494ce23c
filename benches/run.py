#!/usr/bin/env python3
"""piarxtia command benches"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from piarxtia import eye, trim  # noqa: E402

DECKS = ROOT / "benches"
BIT_PERIOD = eye.BIT_PERIOD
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
# Offset loop's devices that carry current in saturation, found in the same way
DCOC_DEVICES = {
    "xdcoc.xmpb": ("xdcoc", "ibt", {"ibt", "vdd"}),
    "xdcoc.xmpt": ("xdcoc", "ibt", {"tail", "vdd"}),
    "xdcoc.xms1": ("xdcoc", "gp", {"na", "tail"}),
    "xdcoc.xms2": ("xdcoc", "gn", {"y", "tail"}),
    "xdcoc.xml1": ("xdcoc", "na", {"nb", "vss"}),
    "xdcoc.xml2": ("xdcoc", "na", {"nc", "vss"}),
    "xdcoc.xmc1": ("xdcoc", "idc", {"na", "nb"}),
    "xdcoc.xmc2": ("xdcoc", "idc", {"y", "nc"}),
    "xdcoc.xmnr": ("xdcoc", "idc", {"idc", "nr"}),
    "xdcoc.xmns": ("xdcoc", "idc", {"srep", "ns"}),
    "xdcoc.xmnv": ("xdcoc", "y", {"nv", "nvs"}),
    "xdcoc.xmpm": ("xdcoc", "nv", {"nv", "vdd"}),
    "xdcoc.xmpi": ("xdcoc", "nv", {"srep", "vdd"}),
}
# Average photocurrent of the second operating point
LOADED_IAVG = 50e-6
# Input currents at which the op bench checks the loop's devices: the ends of the net injection range and inside it
DCOC_CURRENTS = {"minus40": -40e-6, "0": 0.0, "50": LOADED_IAVG, "90": 90e-6}
# Switches and logic sit in triode by design, so the saturation check leaves them out: the trim switches, and in the
# offset loop the mode inverter and the hold switches (gates on dcoc_en and its inverse enb) and the start-up hold's
# inverter and switch (gates on rdy and rst). Fully on when hot, the mode inverter's nfet carries the 0.1 uA of
# leakage of the gates and drains on enb, which is over CARRYING.
SWITCH_GATE = re.compile(r"trim\d|dcoc_en|enb|rdy|rst")
# Bias devices below this current are left out of the bias margin
CARRYING = 100e-9
# Codes that a part reading low at code 8 can be trimmed to
TOP_CODES = (13, 14, 15)
SUPPLY_FIGURES = ("supply_gain", "supply_1meg", "supply_100meg", "supply_1g")

# Settle bench: its transients, the band about the final value, and the stretch at the end of each run that must
# lie within half the band
SETTLE_RUNS = ("step", "enable", "power", "power_dark", "power_low", "power_high")
SETTLE_BAND = 2e-3
SETTLE_TAIL = 10e-6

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


def set_parameter(text, name, value):
    """Text with the value of its single `.param name=` line replaced."""
    pattern = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*\S+[ \t]*$")
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} lines `.param {name}=` where exactly one is needed")
    return pattern.sub(lambda _: f".param {name}={value}", text)


def place_deck(text, header, netlist, code, iavg, loop=None):
    """A bench deck made ready to run: header and netlist after its title, code, iavg and loop set, $ROOT resolved.

    loop None keeps the deck's own mode.
    """
    title, newline, body = text.partition("\n")
    if not title.startswith("*") or not newline:
        raise BenchError("a deck must begin with a title line")
    if not re.search(r"(?im)^\.end\s*$", body):
        raise BenchError("the deck has no .end line")
    body = set_parameter(body, "code", trim.check_code(code))
    body = set_parameter(body, "iavg", f"{iavg:.6g}")
    if loop is not None:
        body = set_parameter(body, "loop", check_loop(loop))
    body = body.replace("$ROOT/", f"{ROOT}/")
    if "$ROOT" in body:
        raise BenchError("the deck uses $ROOT other than as a folder")
    return "\n".join([title, header.rstrip("\n"), f".include {netlist}", body])


def check_loop(loop):
    if loop not in (0, 1) or isinstance(loop, bool):
        raise BenchError(f"loop {loop!r} is not 0 (DC-coupled) or 1 (receiver)")
    return loop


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
        self.vdd = spice_number(re.search(r"(?m)^\.param vdd=(\S+)$", self.header).group(1))
        self.runs = 0

    @staticmethod
    def _retarget(header, temp, vdd):
        text, temps = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {temp}", header)
        text, vdds = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
        if temps != 1 or vdds != 1:
            raise BenchError("the corner header has no single .temp and .param vdd line to set for the trim")
        return text

    def deck(self, body, code, trim_conditions=False, loop=1):
        header = self.header_trim if trim_conditions else self.header
        fixture = (DECKS / "fixture.spice").read_text()
        return "\n".join([
            f"* piarxtia {self.name}",
            header,
            f".include {self.netlist}",
            f".include {ROOT / 'ip' / 'piarxtia.spice'}",
            f".param code={trim.check_code(code)}",
            f".param loop={check_loop(loop)}",
            fixture,
            body,
            ".end",
        ])

    def run_deck(self, path, code, name, trim_conditions=False, iavg=None, loop=None):
        """Run a bench deck at this corner and code; return the echoed values and the output.

        iavg sets the photocurrent parameter, the corner's own by default, and loop the mode, the
        deck's own by default. trim_conditions takes the process of the corner at the trim's
        temperature and supply.
        """
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the deck {path}: {error}") from None
        header = self.header_trim if trim_conditions else self.header
        deck = place_deck(text, header, self.netlist, code, self.iavg if iavg is None else iavg, loop)
        return self.ngspice(deck, name)

    def ngspice(self, text, name):
        """Run one deck, and return the "name = value" lines that it echoes."""
        self.runs += 1
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        failure = FAILURE.search(output)
        if result.returncode != 0 or failure:
            where = failure.group(0).strip() if failure else f"exit status {result.returncode}"
            raise BenchError(f"ngspice {name}: {where}; see {self.folder / (name + '.log')}")
        return echoed(output, name), output

    def session(self, text, name, trim_conditions=False):
        """A Session on a deck of this corner; trim_conditions says which supply the deck was made for."""
        self.runs += 1
        return Session(self.folder, text, name, TRIM_VDD if trim_conditions else self.vdd)


FAILURE = re.compile(r"(?im)^.*(error|aborted|transient op started|singular matrix|timestep too small).*$")


def echoed(output, name):
    """{name: value} of the "r_name = value" lines in ngspice's output."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1).startswith("r_"):
            try:
                values[match.group(1)[2:]] = float(match.group(2))
            except ValueError:
                raise BenchError(f"ngspice {name}: unreadable value in {line.strip()!r}") from None
    return values


class Session:
    """One ngspice process in pipe mode on a deck with no .control block, which many readings share.

    Expanding the extracted chain's netlist costs most of a short run (at tt about 8 of the 10 s that one
    operating point takes), so readings that differ only in the trim pins, the mode pin and the photocurrent
    alter those sources between analyses in one process instead of each loading its own deck. At tt the
    readings of a trim search came out equal, to the six digits echoed, to those of a deck each.
    The whole exchange is kept in NAME.log.
    """

    def __init__(self, folder, text, name, vdd):
        self.name, self.vdd, self.count = name, vdd, 0
        self.log = folder / f"{name}.log"
        (folder / f"{name}.sp").write_text(text)
        self.transcript = []
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send("set num_threads=1")

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.transcript.append(self.process.stdout.read())
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write_text("".join(self.transcript))

    def send(self, *commands):
        """Run commands; return the values that they echo and their output."""
        self.count += 1
        mark = f"@@{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f'echo "{mark}"']) + "\n")
            self.process.stdin.flush()
        except OSError:
            pass
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.transcript.extend(lines)
            self.close()
            raise BenchError(f"ngspice {self.name}: the process ended; see {self.log}")
        output = "".join(lines)
        self.transcript.append(output)
        failure = FAILURE.search(output)
        if failure:
            self.close()
            raise BenchError(f"ngspice {self.name}: {failure.group(0).strip()}; see {self.log}")
        return echoed(output, self.name), output

    def inputs(self, code, current, dcoc_en):
        """The commands that set the fixture's trim pins, mode pin and photocurrent as its parameters would."""
        code = trim.check_code(code)
        bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
        return [*(f"alter vt{bit} dc = {self.vdd * level:.6g}" for bit, level in zip((3, 2, 1, 0), bits)),
                f"alter ven dc = {self.vdd * check_loop(dcoc_en):.6g}",
                f"alter ipd dc = {current:.6g}"]

    def reading(self, code, current, dcoc_en):
        """outp - outn at DC at a code, input current and mode."""
        values, _ = self.send(*self.inputs(code, current, dcoc_en), "op", "let vdiff = v(outp) - v(outn)",
                              'echo "r_vdiff = $&vdiff"')
        return expect(values, ["vdiff"], f"code {code} at {current * 1e6:g} uA")[0]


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


def dc_session(corner, trim_conditions, name=None):
    """A Session for DC readings of outp - outn, at the trim's conditions or at the corner's.

    name, by default trim27 or dc, names its deck and log in the run folder.
    """
    deck = place_deck((DECKS / "trim.sp").read_text(), corner.header_trim if trim_conditions else corner.header,
                      corner.netlist, trim.DEFAULT_CODE, 0.0, trim.DCOC_EN)
    return corner.session(deck, name or ("trim27" if trim_conditions else "dc"), trim_conditions)


def run_trim(corner):
    """Trim at 27 C and 1.8 V at the corner's process; return the result."""
    log(f"trim at {TRIM_TEMP} C, {TRIM_VDD} V, {corner.name} process")
    with dc_session(corner, True) as session:
        result = trim.trim(session.reading)
    log(f"trimmed to code {result.code}: {result.tz_default_dbohm:.2f} dBOhm at code 8, "
        f"{result.tz_trimmed_dbohm:.2f} dBOhm after trim")
    return result


def bench_code(corner):
    """The code that the part leaves the tester with, or the code in PIARXTIA_CODE for the datasheet.

    A part that the trim refuses keeps the default code, as on the tester; the trim bench's own row reports
    the refusal.
    """
    fixed = os.environ.get("PIARXTIA_CODE")
    if fixed is None:
        try:
            return run_trim(corner).code
        except trim.TrimError as refusal:
            log(f"the trim refused the part, which keeps code {trim.DEFAULT_CODE}: {refusal}")
            return trim.DEFAULT_CODE
    if not re.fullmatch(r"\d{1,2}", fixed.strip()):
        raise BenchError(f"PIARXTIA_CODE={fixed!r} is not a trim code")
    code = trim.check_code(int(fixed))
    log(f"no trim: code {code} set by PIARXTIA_CODE")
    return code


def bench_trim(corner):
    # A part that the trim refuses leaves the tester at the default code, so it is measured there
    try:
        result = run_trim(corner)
        code, tz_default27, accepted = result.code, result.tz_default_dbohm, 1
    except trim.TrimError as refusal:
        log(f"the trim refused the part, which keeps code {trim.DEFAULT_CODE}: {refusal}")
        code, accepted = trim.DEFAULT_CODE, 0
        # A session of its own name, so that trim27.log keeps the search that refused the part
        with dc_session(corner, True, "trim27_default") as session:
            tz_default27 = trim.dbohm(trim.transimpedance(session.reading, trim.DEFAULT_CODE))
    log(f"transimpedance at the corner ({corner.name})")

    figure("trim_accepted", accepted)
    figure("code", code)
    figure("tz_default27_dbohm", tz_default27)
    with dc_session(corner, False) as session:
        figure("tz_trimmed_dbohm", trim.dbohm(trim.transimpedance(session.reading, code)))
        untrimmed = trim.transimpedance(session.reading, trim.DEFAULT_CODE)
        figure("tz_untrimmed_dbohm", trim.dbohm(untrimmed))
        offset = session.reading(trim.DEFAULT_CODE, 0.0, trim.DCOC_EN)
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
    """Log the largest input-referred offset contributors at the default code in the dark.

    The log steps every device of the extracted chain in its own operating point, about 1,000 of them and 17
    minutes at tt on one core, and no row reads it, so it runs only where PIARXTIA_CONTRIBUTORS=1 asks for it
    (tools/mismatch.py does) and in a run without mismatch.
    """
    if os.environ.get("PIARXTIA_CONTRIBUTORS") != "1":
        log("offset contributors: not logged; PIARXTIA_CONTRIBUTORS=1 asks for them")
        return
    if os.environ.get("SIGNOFF_SEED"):
        log("offset contributors: left to the run without mismatch")
        return
    devices = kit_devices(corner)
    constants = matching_constants(corner)
    keys = {name: f"k{index}" for index, name in enumerate(devices)}

    # Start every stepped .op from the nominal node voltages, because each .op from zero takes ten times longer
    _, output = corner.ngspice(corner.deck("\n".join(["IPD vdd pda dc 0", control("op", "print all")]),
                                           trim.DEFAULT_CODE, loop=trim.DCOC_EN), "offset_nodes")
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
    body = "\n".join(["IPD vdd pda dc 0", ".option reltol=1e-7 vntol=1e-10 abstol=1e-15", nodeset, control(*commands)])
    values, _ = corner.ngspice(corner.deck(body, trim.DEFAULT_CODE, loop=trim.DCOC_EN), "offset_steps")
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


def read_eye(corner, waveform, pattern):
    """Eye opening and opening about zero of a bench pattern, read inside its window."""
    time, differential = eye.read_waveform(corner.folder / waveform)
    arguments = (time, differential, pattern.bits, BIT_PERIOD, pattern.start, pattern.window)
    return eye.eye_opening(*arguments), eye.zero_opening(*arguments)


def bench_eye(corner):
    code = bench_code(corner)
    log(f"1 Gb/s PRBS7, 20 uA pp about {corner.iavg * 1e6:g} uA after {eye.LEAD_IN_BITS} bits at the average, "
        f"eye read on a whole period after {eye.WARMUP_BITS} warm-up bits")
    values, _ = corner.run_deck(DECKS / "eye.sp", code, "eye")
    expect(values, ["done"], "eye")
    opening, about_zero = read_eye(corner, "eye.txt", eye.eye_pattern())
    figure("eye_mv", opening.opening * 1e3)
    figure("eye_delay_ps", opening.delay * 1e12)
    figure("eye_zero_mv", about_zero.opening * 1e3)
    figure("eye_zero_delay_ps", about_zero.delay * 1e12)


def bench_cid(corner):
    code = bench_code(corner)
    log(f"1 Gb/s PRBS7 with runs of {eye.CID_RUN_BITS} ones and {eye.CID_RUN_BITS} zeros, 20 uA pp about "
        f"{corner.iavg * 1e6:g} uA, read from the first run to the end")
    values, _ = corner.run_deck(DECKS / "cid.sp", code, "cid")
    expect(values, ["done"], "cid")
    opening, about_zero = read_eye(corner, "cid.txt", eye.cid_pattern())
    figure("eye_mv", opening.opening * 1e3)
    figure("eye_zero_mv", about_zero.opening * 1e3)
    figure("eye_zero_delay_ps", about_zero.delay * 1e12)


def bench_bw(corner):
    code = bench_code(corner)
    log("AC transimpedance to 20 GHz")
    values, _ = corner.run_deck(DECKS / "bw.sp", code, "bw")
    tz_low, f3db, peaking = expect(values, ["tz_low", "f3db_mhz", "peaking_db"], "bw")
    figure("tz_ac_dbohm", tz_low)
    figure("f3db_mhz", f3db)
    figure("peaking_db", peaking)


def bench_zin(corner):
    code = bench_code(corner)
    log("input impedance, 1 kHz to 500 MHz")
    values, _ = corner.run_deck(DECKS / "zin.sp", code, "zin")
    zin_max, zin_low = expect(values, ["zin_max", "zin_low"], "zin")
    figure("zin_max_ohm", zin_max)
    figure("zin_dc_ohm", zin_low)


def bench_noise(corner):
    code = bench_code(corner)
    log("input-referred noise, 10 kHz to 1 GHz, in the receiver mode")
    values, output = corner.run_deck(DECKS / "noise.sp", code, "noise", loop=1)
    inoise, onoise = expect(values, ["inoise", "onoise"], "noise")
    noise_summary(output, onoise, inoise, schematic_names(corner))
    log("the same in the DC-coupled mode")
    values, _ = corner.run_deck(DECKS / "noise.sp", code, "noise_dc", loop=0)
    inoise_dc = expect(values, ["inoise"], "noise_dc")[0]
    if not inoise_dc > 0:
        raise BenchError(f"noise_dc: integrated input noise {inoise_dc} is not positive")
    figure("irn_ua", inoise * 1e6)
    figure("irn_dc_ua", inoise_dc * 1e6)
    figure("irn_ratio", inoise / inoise_dc)


def device_key(cell, model, words):
    """What identifies a device across the schematic and the extracted netlist: cell, kind and nets."""
    if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
        return cell, model, words[1], frozenset((words[0], words[2]))
    if model.startswith("sky130_fd_pr__res_high_po"):
        return cell, "res_high_po", frozenset(words[:2])
    return None


# Instances of the top level and the leaves that they hold, every one of them drawn
LEAVES = (("xbias", "bias"), ("xfe", "frontend"), ("xrf", "reffilter"), ("xpa", "postamp"), ("xbuf", "buffer"),
          ("xdcoc", "dcoc"))


def schematic_names(corner):
    """{device path as ngspice names it, less xdut: schematic name} for every finger of a drawn cell.

    Schematic devices on the same nets, such as the fingers that a schematic writes one a line, share one name,
    the first and last of them joined by "..". A folded resistor, whose segments meet at nets of the layout's
    own, keeps its extracted names.
    """
    schematic = {}
    for instance, cell in LEAVES:
        for fields in read_subcircuits([ROOT / "ip" / f"{cell}.spice"])[cell]:
            words = [field for field in fields[1:] if "=" not in field]
            key = device_key(instance, words[-1], words[:-1])
            if key:
                schematic.setdefault(key, []).append(fields[0])
    labels = {key: f"{key[0]}.{found[0]}" + (f"..{found[-1]}" if len(found) > 1 else "")
              for key, found in schematic.items()}
    names = {}
    for path, model, words, _, _ in flat_devices(corner):
        cell = path.split(".")[1]
        key = device_key(cell, model, words)
        if key in labels:
            names[path.split(".", 1)[1]] = labels[key]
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


def worst_fingers(devices, nets, signatures):
    """{role: (margin, device)} for the finger with the least V_DS - V_dsat of each device in signatures."""
    found = {}
    for name, v in devices.items():
        margin = abs(v["vds"]) - abs(v["vdsat"])
        for role, signature in signatures.items():
            if nets[name] == signature and (role not in found or margin < found[role][0]):
                found[role] = (margin, name)
    return found


def split_control(text):
    """A deck without its .control block, and the block's commands but set num_threads, which a Session sends."""
    match = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$\n?", text)
    if not match:
        raise BenchError("the deck has no .control block")
    commands = [line for line in match.group(1).splitlines()
                if line.strip() and not line.startswith("*") and line.strip() != "set num_threads=1"]
    return text[:match.start()] + text[match.end():], commands


def op_session(corner):
    """A Session on the op deck at the corner, and the commands that read one operating point."""
    circuit, commands = split_control((DECKS / "op.sp").read_text())
    deck = place_deck(circuit, corner.header, corner.netlist, trim.DEFAULT_CODE, 0.0)
    return corner.session(deck, "op"), commands


def operating_point(corner, session, commands, code, tag, table=True, iavg=0.0):
    """The figures of one operating point, read in session by commands at a code and input current."""
    log(f"operating point {tag}")
    values, output = session.send(*session.inputs(code, iavg, 1), *commands)
    devices = show_table(output)
    nets = mos_nets(corner)
    missing = [name for name in devices if name not in nets]
    if missing:
        raise BenchError(f"op: no nets in the netlist for {', '.join(missing[:5])}")

    # Worst finger of each signal-path device
    found = worst_fingers(devices, nets, SIGNAL_PATH)
    if len(found) != len(SIGNAL_PATH):
        raise BenchError(f"op: found {len(found)} of the {len(SIGNAL_PATH)} signal-path devices")
    margins = {role: margin for role, (margin, _) in found.items()}
    fingers = {role: name for role, (_, name) in found.items()}
    sinks = {name: margins[name] for name in margins if name in SINKS}

    def which(role):
        return role if fingers[role] == role else f"{role} ({fingers[role]})"

    worst = min(margins, key=margins.get)
    where = f"code {code}, {iavg * 1e6:g} uA"
    log(f"{where}: tightest signal-path device {which(worst)} at {margins[worst]:.3f} V")
    tightest_sink = min(sinks, key=sinks.get)
    log(f"{where}: tightest tail or follower sink {which(tightest_sink)} at {sinks[tightest_sink]:.3f} V")

    # Offset loop's devices
    loop = worst_fingers(devices, nets, DCOC_DEVICES)
    if len(loop) != len(DCOC_DEVICES):
        raise BenchError(f"op: found {len(loop)} of the {len(DCOC_DEVICES)} offset-loop devices")
    tightest_loop = min(loop, key=lambda role: loop[role][0])
    listed = ", ".join(f"{role.split('.')[1]} {loop[role][0]:.3f}" for role in DCOC_DEVICES)
    log(f"{where}: offset-loop devices from saturation (V): {listed}")

    # Bias devices that carry current
    bias = {name: abs(v["vds"]) - abs(v["vdsat"]) for name, v in devices.items()
            if name.startswith("xbias.") and abs(v["id"]) > CARRYING}
    if not bias:
        raise BenchError(f"op: no bias device carries more than {CARRYING * 1e9:g} nA")
    worst_bias = min(bias, key=bias.get)
    log(f"{where}: tightest bias device {worst_bias} at {bias[worst_bias]:.3f} V")

    # Saturation of every device that carries current
    switches = {name for name in devices if SWITCH_GATE.fullmatch(nets[name][1])}
    out = {name: abs(v["vds"]) - abs(v["vdsat"]) for name, v in devices.items()
           if name not in switches and abs(v["id"]) > CARRYING and abs(v["vds"]) < abs(v["vdsat"])}
    listed = ", ".join(f"{name} {margin:.3f} V" for name, margin in sorted(out.items(), key=lambda item: item[1]))
    log(f"{where}: out of saturation: {listed or 'none'}")

    if table:
        for name, v in sorted(devices.items()):
            if name not in switches:
                log(f"  {name:18s} id {v['id'] * 1e6:8.2f} uA  vgs {v['vgs']:6.3f}  vds {v['vds']:6.3f}  "
                    f"vdsat {v['vdsat']:6.3f}  margin {abs(v['vds']) - abs(v['vdsat']):6.3f}")
    vin, headroom, mirror, vocm = expect(values, ["vin", "ibias_headroom", "mirror_margin", "vocm"], "op")
    return {
        "vin_v": vin,
        "vocm_v": vocm,
        "ibias_headroom_v": headroom,
        "mirror_margin_v": mirror,
        "path_margin_v": margins[worst],
        "sink_margin_v": min(sinks.values()),
        "vgs_max_v": max(abs(v["vgs"]) for v in devices.values()),
        "vds_max_v": max(abs(v["vds"]) for v in devices.values()),
        "bias_margin_v": bias[worst_bias],
        "dcoc_margin_v": loop[tightest_loop][0],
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
                try:
                    devices[name][fields[0]] = float(value)
                except ValueError:
                    raise BenchError(f"op: unreadable {fields[0]} {value!r} of {name}") from None
    devices = {name: v for name, v in devices.items()
               if name.startswith(("xfe.", "xpa.", "xbuf.", "xbias.", "xdcoc."))}
    for name, v in devices.items():
        if set(v) != {"vgs", "vds", "vdsat", "id"}:
            raise BenchError(f"op: incomplete values for {name}")
    if not devices:
        raise BenchError("op: ngspice printed no device table")
    return devices


def bench_op(corner):
    code = bench_code(corner)
    log(f"operating point at the default code and at the trimmed code {code}, in one ngspice process")
    session, commands = op_session(corner)
    with session:
        default = operating_point(corner, session, commands, trim.DEFAULT_CODE, "default")
        trimmed = operating_point(corner, session, commands, code, "trimmed")
        log("offset loop at the trimmed code at the ends and inside its injection range")
        loop = {"0": trimmed["dcoc_margin_v"]}
        for tag, current in DCOC_CURRENTS.items():
            if tag != "0":
                loaded = operating_point(corner, session, commands, code, f"trimmed_{tag}", table=False,
                                         iavg=current)
                loop[tag] = loaded["dcoc_margin_v"]
        trimmed["dcoc_margin_v"] = min(loop.values())
        log(f"tails and follower sinks at codes {', '.join(map(str, TOP_CODES))}")
        top = {top_code: operating_point(corner, session, commands, top_code, f"code{top_code}", table=False)
               for top_code in TOP_CODES}
    figure("code", code)
    for name, value in trimmed.items():
        figure(name, value)
    for tag in DCOC_CURRENTS:
        figure(f"dcoc_margin_{tag}_v", loop[tag])
    for name, value in default.items():
        figure(f"{name}_default", value)
    for top_code, values in top.items():
        figure(f"sink_margin_code{top_code}_v", values["sink_margin_v"])
    figure("sink_margin_top_v", min(values["sink_margin_v"] for values in top.values()))


def bench_supply(corner):
    code = bench_code(corner)
    log("differential output per volt of supply, 1 MHz to 1 GHz, and the eye with a 10 mV step on vdd at 51 ns")
    values, _ = corner.run_deck(DECKS / "supply.sp", code, "supply")
    for name, value in zip(SUPPLY_FIGURES, expect(values, SUPPLY_FIGURES, "supply")):
        figure(f"{name}_db", value)
    expect(values, ["done"], "supply")
    opening, about_zero = read_eye(corner, "supply_eye.txt", eye.eye_pattern())
    figure("eye_step_mv", opening.opening * 1e3)
    figure("eye_step_zero_mv", about_zero.opening * 1e3)


def settling_time(time, value, event, final, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Time from event until value stays within band of final, the value of an operating point.

    The run's last stretch of length tail must lie within half the band of final. Otherwise the run is too short
    to show that the output stays in the band, or it does not end at that operating point.
    """
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        final = float(final)
    except (TypeError, ValueError) as error:
        raise BenchError(f"settle: waveform or final value is not numeric: {error}") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("settle: time and value must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and math.isfinite(event)
            and math.isfinite(final)):
        raise BenchError("settle: a time, value, the event or the final value is not finite")
    if not np.all(np.diff(time) > 0):
        raise BenchError("settle: time is not strictly increasing")
    if not time[0] <= event < time[-1] - tail:
        raise BenchError(f"settle: event at {event:.6g} s leaves no {tail:.6g} s before the end of the run, "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    # Check that the run ends at the final value
    deviation = value - final
    last = deviation[time >= time[-1] - tail]
    worst = np.abs(last).max()
    if last.size < 2 or worst > band / 2:
        raise BenchError(f"settle: the last {tail * 1e6:g} us lie up to {worst * 1e3:.3f} mV from the final value "
                         f"{final * 1e3:.3f} mV, more than {band / 2 * 1e3:g} mV, so the run is too short or does "
                         "not end at the operating point")

    # Find the last sample outside the band, and interpolate to where the band is reached
    outside = np.flatnonzero((np.abs(deviation) > band) & (time >= event))
    if not outside.size:
        return 0.0
    index = outside[-1]
    edge = math.copysign(band, deviation[index])
    share = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]) - event)


def slowest(times):
    """(name, time) of the largest of the settling times given by name."""
    if not times:
        raise BenchError("settle: no settling times")
    name = max(times, key=times.get)
    return name, times[name]


def bench_settle(corner):
    code = bench_code(corner)
    log(f"settling to within {SETTLE_BAND * 1e3:g} mV of a receiver-mode operating point at the same photocurrent: "
        f"after the average steps from 0 to {LOADED_IAVG * 1e6:g} uA, after dcoc_en rises at {LOADED_IAVG * 1e6:g} uA, "
        "after vdd and ibias ramp from 0 in 1 us at 50, 0, -40 and +90 uA")
    values, _ = corner.run_deck(DECKS / "settle.sp", code, "settle", iavg=LOADED_IAVG, loop=1)

    # Check that every final value comes from the receiver mode at its case's photocurrent
    supply, enable = expect(values, ["vdd", "final_dcoc_en"], "settle")
    if not math.isclose(enable, supply, rel_tol=1e-6):
        raise BenchError(f"settle: the operating points ran with dcoc_en at {enable:g} V, not at vdd {supply:g} V")
    times = {}
    for name in SETTLE_RUNS:
        event, current, final, final_current = expect(
            values, [f"{name}_at", f"{name}_ipd", f"{name}_final", f"{name}_final_ipd"], "settle")
        if not math.isclose(current, final_current, rel_tol=1e-6, abs_tol=1e-12):
            raise BenchError(f"settle: {name} runs at {current * 1e6:g} uA, but its final value comes from "
                             f"{final_current * 1e6:g} uA")
        time, differential = eye.read_waveform(corner.folder / f"settle_{name}.txt")
        times[name] = settling_time(time, differential, event, final)
        log(f"{name} at {event * 1e6:g} us, {current * 1e6:g} uA: final {final * 1e3:.3f} mV (op), end of the run "
            f"{differential[-1] * 1e3:.3f} mV, swing {differential.min() * 1e3:.2f} to "
            f"{differential.max() * 1e3:.2f} mV, settled after {times[name] * 1e6:.2f} us")
    for name in SETTLE_RUNS:
        figure(f"settle_{name}_us", times[name] * 1e6)
    name, longest = slowest(times)
    log(f"slowest: {name}")
    figure("settle_us", longest * 1e6)


BENCHES = {
    "trim": bench_trim,
    "eye": bench_eye,
    "bw": bench_bw,
    "zin": bench_zin,
    "noise": bench_noise,
    "op": bench_op,
    "supply": bench_supply,
    "cid": bench_cid,
    "settle": bench_settle,
}


def execute(name, bench, errors=()):
    """Run one bench at the corner that signoff gives; a failure is a message and exit status 1."""
    try:
        corner = Corner()
        bench(corner)
    except (BenchError, trim.TrimError, eye.EyeError, OSError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    log(f"{corner.runs} ngspice runs")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return execute(argv[1], BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
