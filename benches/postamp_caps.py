#!/usr/bin/env python3
"""Wiring capacitance on s1 and s2"""

import os
import re
import sys
from pathlib import Path

CELL = "postamp"
NETS = ("s1", "s2")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CapError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?f?", text.lower())
    if not match:
        raise CapError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def net_capacitance(text, cell=CELL):
    """{net: farads} summed over the capacitors of the cell's subcircuit that touch each net.

    A capacitor between two nets counts on both. Devices (X lines) are left out, so the MIM is too.
    """
    totals = {}
    inside = found = False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            if len(fields) < 4:
                raise CapError(f"unreadable capacitor line {line.strip()!r}")
            first, second = fields[1].lower(), fields[2].lower()
            value = number(fields[3].split("=")[-1])
            for net in {first, second}:
                totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise CapError(f"no subcircuit {cell}")
    return totals


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise CapError("SIGNOFF_NETLIST is not set; run this through signoff")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CapError(f"cannot read {path}: {error}") from None
    totals = net_capacitance(text)
    missing = [net for net in NETS if totals.get(net, 0.0) <= 0.0]
    if missing:
        raise CapError(f"no capacitor on {', '.join(missing)} in {CELL}")
    s1, s2 = (totals[net] * 1e15 for net in NETS)
    print(f"# s2 - s1 = {s2 - s1:+.3f} fF", flush=True)
    print(f"s1_ff = {s1:.4g}")
    print(f"s2_ff = {s2:.4g}")
    print(f"s_match_ff = {abs(s2 - s1):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CapError as error:
        print(f"postamp_caps: {error}", file=sys.stderr)
        sys.exit(1)
