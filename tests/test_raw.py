from pathlib import Path

import numpy as np
import pytest

from quasp import measure, spice
from quasp.raw import RawError, read_raw, read_tran, vector

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
NAMES = ["time", "v(in)", "v(out)", "i(v1)", "i(v2)", "v(vdd)"]


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """The pulse deck's three raw files, written by ngspice for this run."""
    folder = tmp_path_factory.mktemp("pulse")
    names = ["pulse_binary.raw", "pulse_ascii.raw", "pulse_plots.raw"]
    spice.run((CASES / "pulse.sp").read_text(), folder, "pulse", raws=names)
    return {name.split("_")[1].split(".")[0]: folder / name for name in names}


def check_pulse(plot):
    assert list(plot) == NAMES
    time = vector(plot, "time")
    assert time.size == 135
    assert time[0] == 0
    assert time[-1] == pytest.approx(10 * NS, rel=1e-12)

    pulse = vector(plot, "V(IN)")
    assert measure.value_at(time, pulse, 0.5 * NS) == 0
    assert measure.value_at(time, pulse, 1.05 * NS) == pytest.approx(0.9, abs=1e-9)
    assert measure.value_at(time, pulse, 2.5 * NS) == pytest.approx(1.8, abs=1e-12)
    assert measure.crossings(time, pulse, 0.9, "rise") == pytest.approx([1.05 * NS, 6.05 * NS], abs=1e-18)
    assert measure.crossings(time, pulse, 0.9, "fall") == pytest.approx([3.15 * NS, 8.15 * NS], abs=1e-18)

    assert np.all(vector(plot, "v(vdd)") == pytest.approx(1.8, abs=1e-12))
    assert np.all(vector(plot, "i(v2)") == pytest.approx(-1.8e-3, abs=1e-15))


# READING

def test_binary_pulse(raws):
    check_pulse(read_tran(raws["binary"]))


def test_ascii_pulse(raws):
    check_pulse(read_tran(raws["ascii"]))


def test_ascii_matches_binary(raws):
    binary = read_tran(raws["binary"])
    text = read_tran(raws["ascii"])
    for name in NAMES:
        assert text[name] == pytest.approx(binary[name], rel=1e-14, abs=1e-24)


def test_supply_current_sign(raws):
    plot = read_tran(raws["binary"])
    power = measure.mean_power(plot["time"], plot["i(v2)"], plot["v(vdd)"], 1 * NS, 9 * NS)
    assert power == pytest.approx(1.8 * 1.8e-3, rel=1e-12)


def test_two_plots_with_complex_data(raws):
    tran, ac = read_raw(raws["plots"])
    check_pulse(tran)
    assert read_tran(raws["plots"])["time"] == pytest.approx(tran["time"])

    frequency = vector(ac, "frequency")
    assert frequency.real == pytest.approx([1e6, 1e7, 1e8, 1e9], rel=1e-12)
    expected = 1 / (1 + 2j * np.pi * frequency.real * 1e3 * 1e-12)
    assert vector(ac, "v(out)") == pytest.approx(expected, rel=1e-9)
    assert vector(ac, "v(in)") == pytest.approx(np.ones(4))


def test_missing_vector_fails(raws):
    with pytest.raises(RawError):
        vector(read_tran(raws["binary"]), "v(nothing)")


def test_two_transient_plots_fail(tmp_path, raws):
    doubled = tmp_path / "doubled.raw"
    doubled.write_bytes(raws["binary"].read_bytes() * 2)
    assert len(read_raw(doubled)) == 2
    with pytest.raises(RawError):
        read_tran(doubled)


# DAMAGED FILES

def cut_in_data(data):
    return data[:data.find(b"Binary:\n") + 8 + 1000]


def cut_in_header(data):
    return data[:data.find(b"Variables:\n") + 20]


def cut_in_last_number(data):
    return data[:-8]


def cut_a_point(data):
    return data[:data.rfind(b"\n 134\t")]


def garble_point_index(data):
    return data.replace(b"\n 70\t", b"\n 71\t", 1)


def drop_variable_count(data):
    return data.replace(b"No. Variables: 6\n", b"", 1)


def garble_binary_value(data):
    start = data.find(b"Binary:\n") + 8 + 8 * 6 * 50 + 8
    return data[:start] + b"\x00\x00\x00\x00\x00\x00\xf8\x7f" + data[start + 8:]


@pytest.mark.parametrize("source, damage", [
    ("binary", cut_in_data),
    ("binary", cut_in_header),
    ("binary", drop_variable_count),
    ("binary", garble_binary_value),
    ("ascii", cut_in_last_number),
    ("ascii", cut_a_point),
    ("ascii", garble_point_index),
    ("ascii", cut_in_header),
])
def test_damaged_file_fails(tmp_path, raws, source, damage):
    damaged = tmp_path / "damaged.raw"
    damaged.write_bytes(damage(raws[source].read_bytes()))
    with pytest.raises(ValueError):
        read_tran(damaged)


@pytest.mark.parametrize("content", [b"", b"\x00\x01\x02\x03" * 64, (CASES / "pulse.sp").read_bytes()])
def test_not_a_raw_file_fails(tmp_path, content):
    other = tmp_path / "other.raw"
    other.write_bytes(content)
    with pytest.raises(RawError):
        read_raw(other)
