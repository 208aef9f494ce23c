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

# Devices of the signal path, by their names in `show`, and which of them are sinks and tails
SIGNAL_PATH = ("xfe.xmcgi", "xfe.xmcgr", "xpa.xm1", "xpa.xm2", "xpa.xmt1", "xpa.xmt2",
               "xbuf.xmf1", "xbuf.xmf2", "xbuf.xmk1", "xbuf.xmk2")
SINKS = ("xpa.xmt1", "xpa.xmt2", "xbuf.xmk1", "xbuf.xmk2")
# Devices with no current at the operating point, left out of the saturation check
SWITCHES = re.compile(r"xfe\.xmsw")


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
    result = run_trim(corner)
    log(f"transimpedance at the corner ({corner.name})")

    def measure(code, current):
        return dc_reading(corner, code, current, False)

    figure("code", result.code)
    figure("tz_default27_dbohm", result.tz_default_dbohm)
    figure("tz_trimmed_dbohm", trim.dbohm(trim.transimpedance(measure, result.code)))
    figure("tz_untrimmed_dbohm", trim.dbohm(trim.transimpedance(measure, trim.DEFAULT_CODE)))
    figure("offset_untrimmed_mv", 1e3 * measure(trim.DEFAULT_CODE, 0.0))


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
    noise_summary(output, onoise, inoise)


def noise_summary(output, onoise, inoise):
    """Print each device's share of the output noise, referred to the input."""
    shares = {}
    for match in re.finditer(r"(?m)^onoise_total[._](\S+?) = (\S+)$", output):
        name = match.group(1)
        if re.search(r"\.(id|1overf|rg|rd|rs|igs|igd|igb)$|_thermal$|_flicker$", name):
            continue
        device = re.sub(r"^[mr]\.xdut\.|\.msky130\w*$|\.rbody$|\.rhead$", "", name)
        shares[device] = shares.get(device, 0.0) + float(match.group(2)) ** 2
    if not shares:
        raise BenchError("noise: no per-device contributions in the ngspice output")
    scale = (inoise / onoise) ** 2
    log("input-referred noise by device, uA^2 (share of the total)")
    for device, power in sorted(shares.items(), key=lambda item: -item[1])[:16]:
        log(f"  {device:24s} {power * scale * 1e12:8.4f}  {100 * power / onoise ** 2:5.1f} %")


def operating_point(corner, code, tag):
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
    path = {name: devices[name] for name in devices if name in SIGNAL_PATH}
    if len(path) != len(SIGNAL_PATH):
        raise BenchError(f"op: found {len(path)} of the {len(SIGNAL_PATH)} signal-path devices")
    margins = {name: abs(v["vds"]) - abs(v["vdsat"]) for name, v in path.items()}
    sinks = {name: margins[name] for name in margins if name in SINKS}
    worst = min(margins, key=margins.get)
    log(f"code {code}: tightest signal-path device {worst} at {margins[worst]:.3f} V")
    for name, v in sorted(devices.items()):
        if not SWITCHES.search(name):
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
    figure("code", result.code)
    for name, value in trimmed.items():
        figure(name, value)
    for name, value in default.items():
        figure(f"{name}_default", value)


def bench_supply(corner):
    result = run_trim(corner)
    log("differential output per volt of supply, 1 MHz to 1 GHz")
    fixture = fixture_with_supply("dc {vdd} ac 1")
    body = "\n".join([
        f"IPD 0 pda dc {corner.iavg:.6g}",
        control("ac dec 40 1e6 1e9",
                "let gain = db((v(outp) - v(outn)) / v(vdd))",
                "meas ac supply_gain max gain",
                'echo "r_supply_gain = $&supply_gain"'),
    ])
    values, _ = corner.ngspice(corner.deck(body, result.code, fixture=fixture), "supply_ac")
    figure("supply_gain_db", expect(values, ["supply_gain"], "supply")[0])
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
