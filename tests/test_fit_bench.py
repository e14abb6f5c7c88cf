import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bench(tmp_path):
    return fit.Bench(tmp_path, CASES / "ports.spice", CASES / "ports.spice", "tt_1v80_27c", 1.8, 27.0, 100e6)


def test_ports_follow_continuation_lines_and_skip_parameters():
    ports = fit.subcircuit_ports(CASES / "ports.spice")
    assert ports["cell_a"] == ["in", "out", "vdd", "vss"]
    assert ports["cell_b"] == ["ref", "fb", "up", "dn", "vdd", "vss"]


def test_instance_keeps_port_order_and_renames(tmp_path):
    line = bench(tmp_path).instance("pump", "cell_b", up="dn", dn="up", vss="0")
    assert line == "xpump ref fb dn up vdd 0 cell_b"


def test_instance_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(fit.FitError):
        bench(tmp_path).instance("one", "cell_c")


def test_instance_with_an_unknown_port_fails(tmp_path):
    with pytest.raises(fit.FitError):
        bench(tmp_path).instance("one", "cell_a", vbn="0")


def test_band_codes_are_little_endian(tmp_path):
    assert fit.bits(6, 3) == [0, 1, 1]
    assert fit.bits(1, 3) == [1, 0, 0]


def test_pfd_load_holds_every_other_input_low(tmp_path):
    line = bench(tmp_path).pfd_load()
    assert line == "xpfd 0 fb preset 0 pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 qsp_pfd"
