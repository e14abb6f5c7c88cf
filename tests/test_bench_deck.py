import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dsc_sign  # noqa: E402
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
    parameters = bench.deck_parameters(7, 0.742)
    text = spice.bench_deck(bench.DECK, "h", "c", parameters)
    assert ".param band=7 vctrl=0.742000 reset=" in text
    assert f"ceiling={parameters['ceiling']}" in text


def test_the_sign_bench_sets_skew_and_code():
    text = spice.bench_deck(dsc_sign.DECK, "h", "c", dsc_sign.deck_parameters(-2.5e-12, 0x80))
    assert ".param skew=-2.5e-12 code=128" in text


# A deck run by hand at another corner must take that corner's supply from the header.
@pytest.mark.parametrize("bench", [trimstep, taps, dsc_sign])
def test_committed_decks_take_vdd_from_the_header(bench):
    text = bench.DECK.read_text()
    assert not [line for line in lines(text, ".param") if re.search(r"\bvdd\s*=", line)]
    assert lines(text, ".include")[:2] == [f".include {spice.CORNER_INCLUDE}", f".include {spice.CELLS_INCLUDE}"]


def test_hand_includes_go_where_the_decks_look(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path / "benches")
    (tmp_path / "benches").mkdir()
    spice.hand_includes("ss_1v71_105c")
    header = (tmp_path / "build" / "header.spice").read_text()
    assert header.startswith("* ss_1v71_105c") and ".param vdd=1.71" in header and ".temp 105" in header
    cells = (tmp_path / "build" / "cells.spice").read_text()
    assert all(f".subckt {leaf} " in cells for leaf in spice.LEAVES)
    assert "set num_threads=1" in (tmp_path / "benches" / ".spiceinit").read_text()


def test_hand_includes_fail_on_an_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path / "benches")
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.hand_includes("nokit_1v80_27c")
