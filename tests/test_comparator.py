import sys
from pathlib import Path

import pytest

from quasp import comparator, spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MV = 1e-3
VDD = 1.8
LOG = (CASES / "comparator_search.log").read_text()


# READING A SEARCH

def test_search_log_known_answer():
    steps = comparator.search_steps(LOG, 11)
    offset, resolution = comparator.input_offset(steps, VDD)
    assert offset == pytest.approx(-4.234375 * MV, abs=1e-9)
    assert resolution == pytest.approx(0.015625 * MV, abs=1e-9)


def test_search_order_does_not_matter():
    steps = comparator.search_steps(LOG, 11)
    assert comparator.input_offset(steps[::-1], VDD) == comparator.input_offset(steps, VDD)


def test_swapped_decisions_are_refused():
    steps = [(vdiff, VDD - out, applied) for vdiff, out, applied in comparator.search_steps(LOG, 11)]
    with pytest.raises(ValueError, match="decided 0"):
        comparator.input_offset(steps, VDD)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("search step 4 vdiff -0.006", "search step 4 vdiff -0.0x6"), "unparsed"),
    (lambda text: text.replace("out 1.80001 applied -0.004\n", "out 1.8 applied\n"), "unparsed"),
    (lambda text: text.replace("search step 7", "search step 8"), "out of order"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("search step 10")), "10 search"),
    (lambda text: "", "0 search"),
    (lambda text: text.replace("out 1.80001 applied -0.004\n", "out nan applied -0.004\n"), "not finite"),
])
def test_garbled_or_missing_log_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        comparator.search_steps(edit(LOG), 11)


def test_undecided_output_fails():
    text = LOG.replace("out 1.80001 applied -0.004\n", "out 0.9 applied -0.004\n")
    with pytest.raises(ValueError, match="undecided"):
        comparator.input_offset(comparator.search_steps(text, 11), VDD)


def test_failed_measure_fails():
    text = LOG.replace("out 1.80001 applied -0.004\n", "out -99 applied -0.004\n")
    with pytest.raises(ValueError, match="outside the supply"):
        comparator.input_offset(comparator.search_steps(text, 11), VDD)


def test_input_not_applied_fails():
    text = LOG.replace("vdiff -0.005 out 4.52472E-06 applied -0.005", "vdiff -0.005 out 4.52472E-06 applied 0.005")
    with pytest.raises(ValueError, match="input difference"):
        comparator.input_offset(comparator.search_steps(text, 11), VDD)


def test_crossing_outside_the_range_fails():
    steps = [(vdiff, 0.0, vdiff) for vdiff, *_ in comparator.search_steps(LOG, 11)]
    with pytest.raises(ValueError, match="no crossing"):
        comparator.input_offset(steps, VDD)


# THE SEARCH IN NGSPICE

@pytest.mark.parametrize("threshold", [2.3 * MV, -3.7 * MV])
def test_search_finds_a_known_threshold(tmp_path, threshold):
    header = spice.own_header("tt_1v80_27c", tmp_path)
    netlist = tmp_path / "threshold.spice"
    netlist.write_text(f".param threshold={threshold}\n.include {CASES / 'comparator_threshold.spice'}\n")
    offset, resolution = bench.measure(header, netlist, VDD, tmp_path)
    assert resolution == pytest.approx(bench.SPAN / 2 ** bench.STEPS, rel=1e-6)
    assert abs(offset - threshold) <= resolution


def test_search_without_a_comparator_fails(tmp_path):
    header = spice.own_header("tt_1v80_27c", tmp_path)
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no comparator\n")
    with pytest.raises(spice.SimulationError):
        bench.measure(header, netlist, VDD, tmp_path)
