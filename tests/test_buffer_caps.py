"""Capacitance reader of the buffer's outp and outn"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "buffer_caps.py"


def run(netlist):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env)
    print(done.stdout + done.stderr, flush=True)
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            values[name] = float(value)
    return done.returncode, values


def test_known_answer():
    status, values = run(CASES / "buffer_caps_plain.spice")
    assert status == 0
    assert values == {"outp_ff": pytest.approx(20.0), "outn_ff": pytest.approx(23.5),
                      "out_match_ff": pytest.approx(3.5)}


def test_difference_in_either_order():
    status, values = run(CASES / "buffer_caps_swapped.spice")
    assert status == 0
    assert values["outp_ff"] == pytest.approx(23.5) and values["outn_ff"] == pytest.approx(20.0)
    assert values["out_match_ff"] == pytest.approx(3.5)


@pytest.mark.parametrize("case", ["buffer_caps_no_outn.spice", "buffer_caps_garbled.spice",
                                  "buffer_caps_no_cell.spice", "buffer_caps_absent.spice"])
def test_bad_netlists_fail(case):
    status, values = run(CASES / case)
    assert status != 0
    assert "out_match_ff" not in values


def test_unset_netlist_fails():
    status, values = run(None)
    assert status != 0 and not values
