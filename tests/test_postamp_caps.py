"""Capacitance reader of the post-amplifier's s1 and s2"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "postamp_caps.py"
sys.path.insert(0, str(ROOT / "benches"))

import postamp_caps  # noqa: E402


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
    totals = postamp_caps.net_capacitance((CASES / "postamp_caps_plain.spice").read_text())
    assert totals["s1"] == pytest.approx(33e-15)
    assert totals["s2"] == pytest.approx(35.5e-15)
    assert totals["vdp"] == pytest.approx(4e-15)
    status, values = run(CASES / "postamp_caps_plain.spice")
    assert status == 0
    assert values == {"s1_ff": pytest.approx(33.0), "s2_ff": pytest.approx(35.5), "s_match_ff": pytest.approx(2.5)}


def test_difference_in_either_order():
    status, values = run(CASES / "postamp_caps_swapped.spice")
    assert status == 0
    assert values["s1_ff"] == pytest.approx(35.5) and values["s2_ff"] == pytest.approx(33.0)
    assert values["s_match_ff"] == pytest.approx(2.5)


@pytest.mark.parametrize("case", ["postamp_caps_no_s2.spice", "postamp_caps_garbled.spice",
                                  "postamp_caps_no_cell.spice", "postamp_caps_absent.spice"])
def test_bad_netlists_fail(case):
    status, values = run(CASES / case)
    assert status != 0
    assert "s_match_ff" not in values


def test_unset_netlist_fails():
    status, values = run(None)
    assert status != 0 and not values
