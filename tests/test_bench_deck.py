import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import taps  # noqa: E402
import trimstep  # noqa: E402
from quasp import spice  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "bench_deck.spice"


def lines(text, keyword):
    return [line for line in text.splitlines() if line.lower().startswith(keyword)]


def test_parameters_are_set_and_expressions_kept():
    text = spice.bench_deck(CASE, "header.spice", "cells.spice", {"vdd": 1.71, "ceiling": "10p"})
    assert lines(text, ".param") == [".param vdd=1.71 band=4 width={2*vdd}", ".param ceiling=10p"]
    assert ".csparam ceiling={ceiling}" in text


def test_includes_become_the_corner_the_cells_and_the_decks_own_folder():
    text = spice.bench_deck(CASE, "/runs/corner.spice", "/runs/cells.spice", {})
    assert lines(text, ".include") == [
        ".include /runs/corner.spice", ".include /runs/cells.spice",
        f".include {(CASE.parent / 'lib' / 'drivers.spice').resolve()}", ".include /opt/absolute.spice"]


@pytest.mark.parametrize("parameters", [{"vdd": 1.8, "missing": 1}, {"Vdd": 1.8}])
def test_a_parameter_the_deck_lacks_fails(parameters):
    with pytest.raises(spice.SimulationError, match="on 0 .param lines"):
        spice.bench_deck(CASE, "h", "c", parameters)


def test_a_parameter_set_twice_fails(tmp_path):
    deck = tmp_path / "twice.spice"
    deck.write_text(CASE.read_text() + ".param band=5\n")
    with pytest.raises(spice.SimulationError, match="band on 2"):
        spice.bench_deck(deck, "h", "c", {"band": 7})


@pytest.mark.parametrize("bench", [trimstep, taps])
def test_each_bench_sets_only_its_decks_parameters(bench):
    parameters = bench.deck_parameters(1.71, 7, 0.742)
    text = spice.bench_deck(bench.DECK, "h", "c", parameters)
    assert ".param vdd=1.71 band=7 vctrl=0.742000 reset=" in text
    assert f"ceiling={parameters['ceiling']}" in text
