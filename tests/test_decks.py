"""Bench deck tests"""

import importlib.util
from pathlib import Path

import pytest

from piarxtia import eye

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("trim", "eye", "bw", "zin", "noise", "op", "supply")

# Load the bench runner from its script
SPEC = importlib.util.spec_from_file_location("bench_run", ROOT / "benches" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

DECK = """* test deck
.param code=8
.param iavg=0
.include $ROOT/benches/fixture.spice
IPD 0 pda dc {iavg}
.end
"""
HEADER = ".temp 27\n.param vdd=1.8\n"


# Parameter lines


def test_set_parameter_replaces_the_line():
    text = run.set_parameter(DECK, "code", 13)
    assert ".param code=13\n" in text
    assert ".param code=8" not in text


@pytest.mark.parametrize("text", [
    DECK.replace(".param code=8\n", ""),
    DECK.replace(".param code=8\n", ".param code=8\n.param code=9\n"),
    DECK.replace(".param code=8\n", ".param code=8 iavg=0\n"),
])
def test_set_parameter_needs_exactly_one_line(text):
    with pytest.raises(run.BenchError, match="code"):
        run.set_parameter(text, "code", 3)


def test_set_parameter_leaves_other_names():
    text = DECK.replace(".param iavg=0\n", ".param iavg=0\n.param ilow={iavg-10u}\n")
    assert ".param ilow={iavg-10u}" in run.set_parameter(text, "iavg", "5e-05")


# Placing a deck at a corner


def test_place_deck_order_and_values():
    text = run.place_deck(DECK, HEADER, Path("/tmp/cells.spice"), 5, 50e-6)
    lines = text.splitlines()
    assert lines[0] == "* test deck"
    assert lines[1:4] == [".temp 27", ".param vdd=1.8", ".include /tmp/cells.spice"]
    assert ".param code=5" in lines and ".param iavg=5e-05" in lines
    assert f".include {ROOT}/benches/fixture.spice" in lines
    assert "$ROOT" not in text


@pytest.mark.parametrize("text, message", [
    (DECK.replace(".param code=8\n", ""), "code"),
    (DECK.replace(".param iavg=0\n", ".param iavg=0\n.param iavg=1u\n"), "iavg"),
    (DECK.replace("* test deck\n", ""), "title"),
    (DECK.replace(".end\n", ""), ".end"),
    (DECK.replace("$ROOT/benches/fixture.spice", "$ROOT"), "ROOT"),
])
def test_place_deck_refuses(text, message):
    with pytest.raises(run.BenchError, match=message):
        run.place_deck(text, HEADER, Path("cells.spice"), 8, 0.0)


def test_place_deck_refuses_a_bad_code():
    with pytest.raises(run.trim.TrimError):
        run.place_deck(DECK, HEADER, Path("cells.spice"), 16, 0.0)


# The committed decks


@pytest.mark.parametrize("name", DECKS)
def test_bench_decks_place(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    placed = run.place_deck(text, HEADER, Path("cells.spice"), 8, 0.0)
    assert "set num_threads=1" in placed
    for path in (line.split()[1] for line in placed.splitlines() if line.lower().startswith(".include ")):
        assert path == "cells.spice" or Path(path).is_file(), path


def test_pattern_include_is_current():
    assert (ROOT / "benches" / "prbs7.spice").read_text() == eye.pattern_include()


def test_pattern_include_levels():
    bits = [0, 1, 1, 0]
    text = eye.pattern_include(bits, 1e-9, 80e-12, pairs_per_line=2)
    pairs = " ".join(line[1:] for line in text.splitlines() if line.startswith("+")).split()[:-1]
    assert pairs == ["0", "{ilow}", "1e-09", "{ilow}", "1.08e-09", "{ihigh}",
                     "3e-09", "{ihigh}", "3.08e-09", "{ilow}", "4e-09", "{ilow}"]
