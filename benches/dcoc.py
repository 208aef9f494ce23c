#!/usr/bin/env python3
"""piarxtia offset loop bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from piarxtia import loop  # noqa: E402
from run import (DECKS, bench_code, execute, expect, figure, log, place_deck,  # noqa: E402
                 set_parameter)

LEVELS = ("vp", "vn", "vsrep", "vvref")
# Input currents of the deck's AC runs, by the tag in their file names: both ends and inside the net injection range
AC_CURRENTS = {"minus40": -40e-6, "0": 0.0, "50": 50e-6, "90": 90e-6}


def sense_load(corner, code, levels):
    """Capacitance and resistance that the sense network puts on outp at 1 GHz, at the chain's levels."""
    text = (DECKS / "dcoc_load.sp").read_text()
    for name, value in levels.items():
        text = set_parameter(text, name, f"{value:.6g}")
    deck = place_deck(text, corner.header, corner.netlist, code, corner.iavg)
    values, _ = corner.ngspice(deck, "dcoc_load")
    return expect(values, ["load_ff", "load_kohm"], "dcoc load")


def low_corners(folder):
    """{tag: corner in Hz or None} and {tag: peaking in dB} from the deck's AC runs."""
    corners, peaks = {}, {}
    for tag in AC_CURRENTS:
        corners[tag], peaks[tag] = loop.low_corner(*loop.read_response(folder / f"dcoc_ac_{tag}.txt"))
    return corners, peaks


def bench_dcoc(corner):
    code = bench_code(corner)
    currents = ", ".join(f"{current * 1e6:g}" for current in AC_CURRENTS.values())
    log(f"offset loop at {corner.iavg * 1e6:g} uA: residual 108 us after dcoc_en rises, low corner from AC at "
        f"{currents} uA, residual at -40 and +90 uA of input current")
    values, _ = corner.run_deck(DECKS / "dcoc.sp", code, "dcoc")
    names = ["held_mv", "offset_signed_mv", "drift_mv", "range_low_mv", "range_high_mv", "done"]
    held, offset, drift, range_low, range_high, _ = expect(values, names, "dcoc")
    levels = dict(zip(LEVELS, expect(values, LEVELS, "dcoc levels")))
    figure("code", code)
    figure("offset_mv", abs(offset))
    figure("offset_signed_mv", offset)
    figure("held_mv", held)
    figure("drift_mv", drift)
    figure("range_low_mv", range_low)
    figure("range_high_mv", range_high)
    figure("range_mv", max(abs(range_low), abs(range_high)))

    corners, peaks = low_corners(corner.folder)
    for tag, current in AC_CURRENTS.items():
        found = "none" if corners[tag] is None else f"{corners[tag] / 1e3:.2f} kHz"
        log(f"{current * 1e6:g} uA: low corner {found}, peaking {peaks[tag]:.2f} dB")
        if corners[tag] is not None:
            figure(f"corner_{tag}_khz", corners[tag] / 1e3)
        figure(f"peaking_{tag}_db", peaks[tag])

    # A loop with the wrong sign has no low corner. The row then gets no figure at all, so that it fails
    # rather than being judged on the currents where a corner was found
    missing = [f"{AC_CURRENTS[tag] * 1e6:g} uA" for tag, found in corners.items() if found is None]
    if missing:
        log(f"no low corner at {', '.join(missing)}: the transimpedance never rises through its 1 MHz level less 3 dB")
    else:
        for tag in AC_CURRENTS:
            figure("corner_khz", corners[tag] / 1e3)
    figure("peaking_db", max(peaks.values()))

    log("sense network on outp at 1 GHz, with outp, outn and srep held at the chain's levels")
    load_ff, load_kohm = sense_load(corner, code, levels)
    figure("load_ff", load_ff)
    figure("load_kohm", load_kohm)


if __name__ == "__main__":
    sys.exit(execute("dcoc", bench_dcoc, (loop.LoopError,)))
