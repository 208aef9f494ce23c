#!/usr/bin/env python3
"""Datasheet plots at the typical corner"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import run  # noqa: E402
from piarxtia import eye  # noqa: E402

FOLDER = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
LEAVES = ("bias", "frontend", "reffilter", "postamp", "buffer")
# Drawn leaves, taken from the netlists that `signoff extract` writes
DRAWN = ("frontend", "postamp")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
INCLUDES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def typical_corner(iavg):
    """Set up the typical corner the way signoff does, and return it."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = FOLDER / "header.spice"
    header.write_text("\n".join(
        ["* tt", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        + [f".include {KIT / name}" for name in INCLUDES]
        + [".option reltol=1e-4", ".temp 27", ".param vdd=1.8", ""]))
    # Use the simulator settings that signoff gives its benches, so the plots agree with their figures
    settings = FOLDER / "spice"
    settings.mkdir(exist_ok=True)
    (settings / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                         "set numdgt=10\nset ngbehavior=hsa\n")
    cells = FOLDER / "cells.spice"
    sources = [ROOT / "build" / "extracted" / f"{leaf}.spice" if leaf in DRAWN else ROOT / "ip" / f"{leaf}.spice"
               for leaf in LEAVES]
    missing = [str(path.relative_to(ROOT)) for path in sources if not path.exists()]
    if missing:
        raise SystemExit(f"error: {', '.join(missing)} missing, run signoff extract first")
    cells.write_text("\n".join(path.read_text() for path in sources))
    os.environ.update(SIGNOFF_CORNER="tt", SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                      SIGNOFF_DIR=str(FOLDER), SIGNOFF_IAVG=f"{iavg:g}", SPICE_USERINIT_DIR=str(settings))
    return run.Corner()


def read_columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SystemExit(f"error: {path} holds no data")
    return data


def transimpedance(corner, code, name):
    run.analysis(corner, code, name, ["ac dec 40 1e6 20e9", "let tz = db(v(outp) - v(outn))",
                                      f"wrdata {name}.txt tz", "let done = 1"], ["done"])
    data = read_columns(FOLDER / f"{name}.txt")
    return data[:, 0], data[:, 1]


def noise_density(corner, code):
    run.analysis(corner, code, "noise", ["noise v(outp, outn) ipd dec 40 1e4 1e9 1", "setplot noise1",
                                         "wrdata noise.txt inoise_spectrum", "let done = 1"], ["done"])
    data = read_columns(FOLDER / "noise.txt")
    return data[:, 0], data[:, 1]


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)

    # trim once, then the AC responses
    corner = typical_corner(0.0)
    code = run.run_trim(corner).code
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for iavg in (0.0, 50e-6):
        corner = typical_corner(iavg)
        print(f"transimpedance at {iavg * 1e6:g} uA")
        frequency, tz = transimpedance(corner, code, f"tz_{iavg * 1e6:g}u")
        axis.semilogx(frequency, tz, label=f"{iavg * 1e6:g} uA average")
    axis.axhline(57, color="grey", linestyle=":", linewidth=1)
    axis.set(xlabel="Frequency (Hz)", ylabel="Transimpedance (dBOhm)", ylim=(30, 65),
             title=f"Differential transimpedance, tt, code {code}, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "transimpedance.png", dpi=100)
    plt.close(figure)

    # eye diagram of the second pattern
    print("eye at 0 uA")
    corner = typical_corner(0.0)
    opening = run.eye_deck(corner, code, "eye")
    time, differential = eye.read_waveform(FOLDER / "eye.txt")
    grid = np.arange(eye.PRBS7_PERIOD * run.BIT_PERIOD, time[-1], 2e-12)
    trace = np.interp(grid, time, differential) * 1e3
    phase = np.mod(grid - opening.delay + run.BIT_PERIOD, 2 * run.BIT_PERIOD)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(phase * 1e12, trace, ",", color="tab:blue")
    axis.axvline(run.BIT_PERIOD * 1e12, color="grey", linestyle=":", linewidth=1)
    axis.set(xlabel="Time in two bits (ps)", ylabel="outp - outn (mV)",
             title=f"1 Gb/s PRBS7, 20 uA pp, tt, opening {opening.opening * 1e3:.1f} mV, extracted core")
    figure.tight_layout()
    figure.savefig(PLOTS / "eye.png", dpi=100)
    plt.close(figure)

    # input-referred noise density
    print("noise density")
    frequency, density = noise_density(typical_corner(0.0), code)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.loglog(frequency, density * 1e12)
    axis.set(xlabel="Frequency (Hz)", ylabel="Input noise (pA/sqrt(Hz))",
             title=f"Input-referred noise density, tt, code {code}, extracted core")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOTS / "noise.png", dpi=100)
    plt.close(figure)
    print(f"wrote {', '.join(path.name for path in sorted(PLOTS.glob('*.png')))} in {PLOTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
