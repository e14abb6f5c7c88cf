import pytest

from quasp import spice
from quasp.raw import read_tran, vector

RC = """* rc
vin in 0 dc 1
r1 in out 1k
c1 out 0 1p
.ic v(out)=0
.end
"""


@pytest.fixture
def session(tmp_path):
    held = spice.Session(RC, tmp_path, "rc")
    yield held
    held.close()


def test_a_session_keeps_its_deck_between_runs(session, tmp_path):
    session.run(["tran 10p 1n", "write one.raw v(out)", "destroy all"], ["one.raw"])
    session.run(["alter vin dc=2", "tran 10p 1n", "write two.raw v(out)", "destroy all"], ["two.raw"])
    one, two = (vector(read_tran(tmp_path / name), "v(out)")[-1] for name in ("one.raw", "two.raw"))
    assert one == pytest.approx(1 - 2.718281828 ** -1, rel=1e-2)
    assert two == pytest.approx(2 * one, rel=1e-3)


def test_an_unknown_command_fails(session):
    with pytest.raises(spice.SimulationError):
        session.run(["frobnicate"])


def test_a_missing_raw_file_fails(session):
    with pytest.raises(spice.SimulationError):
        session.run(["tran 10p 1n"], ["never.raw"])


def test_an_error_in_the_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Session(RC.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path, "broken")


def test_time_points_of_each_transient_in_a_log():
    log = ("Transient timepoints = 10970\nTransient iterations = 37443\n"
           "binary raw file \"a.raw\"\n  Transient timepoints = 1152  \n")
    assert spice.time_points(log) == [10970, 1152]


@pytest.mark.parametrize("log", ["", None, "Transient timepoints = many\n", "Total iterations = 9\n"])
def test_a_log_without_time_points_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.time_points(log)
