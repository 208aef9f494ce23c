#!/usr/bin/env python3
"""Wiring capacitance on outp and outn"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from postamp_caps import CapError, net_capacitance  # noqa: E402

CELL = "buffer"
NETS = ("outp", "outn")


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise CapError("SIGNOFF_NETLIST is not set; run this through signoff")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CapError(f"cannot read {path}: {error}") from None
    totals = net_capacitance(text, CELL)
    missing = [net for net in NETS if totals.get(net, 0.0) <= 0.0]
    if missing:
        raise CapError(f"no capacitor on {', '.join(missing)} in {CELL}")
    outp, outn = (totals[net] * 1e15 for net in NETS)
    print(f"# outn - outp = {outn - outp:+.3f} fF", flush=True)
    print(f"outp_ff = {outp:.4g}")
    print(f"outn_ff = {outn:.4g}")
    print(f"out_match_ff = {abs(outn - outp):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CapError as error:
        print(f"buffer_caps: {error}", file=sys.stderr)
        sys.exit(1)
