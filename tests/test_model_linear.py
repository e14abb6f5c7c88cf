import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
import pytest

from quasp.model import Fit, FitError, LinearLoop, step_response
from quasp.model import __main__ as cli

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
UNIT = 2.2e-6


def loop_for(wn, zeta, fref=100e6, divide=8, c2=1e-18, delay=0.0):
    """A loop with the given natural frequency and damping, kv 1 GHz/V, kp 500 MHz/V, C1 20 pF, R 10 kohm."""
    kv, kp, c1, r = 1e9, 5e8, 20e-12, 1e4
    i_int = wn ** 2 * divide * c1 / kv
    i_prop = 2 * zeta * wn * divide / (kp * r)
    return LinearLoop(fref, divide, kv, kp, r, c1, c2, i_int, i_prop, divider_delay_s=delay)


def textbook(wn, zeta):
    """Bandwidth and peaking of H(s) = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    b = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(b + math.sqrt(b ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return bandwidth, 10 * math.log10(peak)


# CONTINUOUS LIMIT

@pytest.mark.parametrize("zeta", [0.7, 1.0, 1.3])
def test_far_below_the_reference_the_sampled_loop_is_the_textbook_loop(zeta):
    wn = 2 * math.pi * 1e6
    loop = loop_for(wn, zeta, fref=100e9)
    bandwidth, peaking = textbook(wn, zeta)
    assert loop.zeta == pytest.approx(zeta, rel=1e-12)
    assert loop.wn_rad_per_s == pytest.approx(wn, rel=1e-12)
    assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=2e-3)
    assert loop.peaking_db() == pytest.approx(peaking, abs=0.01)


def test_textbook_figures_themselves():
    bandwidth, peaking = textbook(1.0, 1 / math.sqrt(2))
    assert bandwidth * 2 * math.pi == pytest.approx(2.058, abs=1e-3)
    assert peaking == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=1e-9)


def test_sampling_adds_peaking_and_the_ripple_pole_more():
    wn = 2 * math.pi * 1.14e6
    far = loop_for(wn, 1.0, fref=100e9).peaking_db()
    sampled = loop_for(wn, 1.0, fref=100e6).peaking_db()
    rippled = loop_for(wn, 1.0, fref=100e6, c2=1e-12).peaking_db()
    assert far < sampled < rippled


# THE PLAN'S TYPICAL NUMBERS

def typical(integral_units=2, proportional_units=12, c2=1e-12, fref=100e6):
    return LinearLoop(fref, 8, 1856e6, 493e6, 11.2e3, 20e-12, c2, integral_units * UNIT, proportional_units * UNIT)


def test_typical_damping_and_natural_frequency():
    loop = typical()
    assert loop.zeta == pytest.approx(1.275, abs=0.002)
    assert loop.wn_rad_per_s == pytest.approx(7.144e6, rel=1e-3)
    assert 22 < loop.ref_over_bw() < 30


def test_halved_proportional_pump_fails_peaking():
    assert typical().peaking_db() < 1.1
    assert typical(proportional_units=6).peaking_db() > 1.5


def test_poles_are_the_decay_of_the_step_response():
    loop = typical()
    poles = loop.poles()
    assert len(poles) == 3
    assert all(abs(pole) < 1 for pole in poles)
    assert abs(poles[0]) >= abs(poles[1]) >= abs(poles[2])
    error = [1.0]
    integral = proportional = 0.0
    decay = math.exp(-loop.period_s / (loop.r_ohm * loop.c2_f))
    terms_a = (loop.wn_rad_per_s * loop.period_s) ** 2
    terms_b = 2 * loop.zeta * loop.wn_rad_per_s * loop.period_s * (1 - decay)
    for _ in range(400):
        integral += error[-1]
        proportional = decay * proportional + error[-1]
        error.append(error[-1] - terms_a * integral - terms_b * proportional)
    assert error[-1] / error[-2] == pytest.approx(poles[0].real, rel=1e-6)


def test_unstable_loop_has_no_bandwidth():
    loop = LinearLoop(100e6, 8, 1856e6, 493e6, 11.2e3, 20e-12, 1e-12, 4000 * UNIT, 12 * UNIT)
    assert max(abs(pole) for pole in loop.poles()) > 1
    with pytest.raises(ValueError, match="unstable"):
        loop.bandwidth_hz()


@pytest.mark.parametrize("delay", [0.0, 300e-12, 2e-9])
@pytest.mark.parametrize("start", [10e-12, -10e-12])
def test_sampled_form_matches_the_event_model(delay, start):
    fit = dataclasses.replace(Fit.from_toml(CASES / "model_fit_typical.toml"), divider_delay_s=delay)
    model = step_response(fit, start, cycles=64, vctrl_v=fit.vctrl_lock_v)
    loop = LinearLoop.from_fit(fit)
    numerator, denominator = loop.polynomials()
    sensitivity = control.tf(denominator, np.polyadd(denominator, numerator), loop.period_s)
    _, error = control.step_response(sensitivity, T=np.arange(64) * loop.period_s)
    error = start * np.squeeze(error)
    assert np.sqrt(np.mean((model - error) ** 2)) < 1e-4 * np.sqrt(np.mean(error ** 2))


def test_linear_loop_rejects_bad_values():
    with pytest.raises(ValueError):
        LinearLoop(100e6, 8, -1856e6, 493e6, 11.2e3, 20e-12, 1e-12, UNIT, UNIT)
    with pytest.raises(ValueError):
        LinearLoop(100e6, 8, float("nan"), 493e6, 11.2e3, 20e-12, 1e-12, UNIT, UNIT)
    with pytest.raises(ValueError):
        LinearLoop(100e6, 8.5, 1856e6, 493e6, 11.2e3, 20e-12, 1e-12, UNIT, UNIT)


# COMMAND LINE

TYPICAL = (CASES / "model_linear_typical.toml").read_text()


def test_cli_prints_the_figures_and_every_pole():
    result = subprocess.run([sys.executable, "-m", "quasp.model", str(CASES / "model_linear_typical.toml")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    assert float(figures["ref_over_bw"]) == pytest.approx(typical().ref_over_bw(), rel=1e-5)
    assert float(figures["peaking_db"]) == pytest.approx(typical().peaking_db(), rel=1e-5)
    assert sorted(name for name in figures if name.startswith("pole_")) == ["pole_1", "pole_2", "pole_3"]


def failure(tmp_path, capsys, text):
    path = tmp_path / "loop.toml"
    if text is not None:
        path.write_text(text)
    code = cli.main([str(path)])
    message = capsys.readouterr().err
    assert code != 0
    assert message.startswith("error:") and message.count("\n") == 1
    return message


def test_cli_missing_key_fails(tmp_path, capsys):
    assert "missing key c2_f" in failure(tmp_path, capsys, TYPICAL.replace("c2_f = 1e-12\n", ""))


def test_cli_unknown_key_fails(tmp_path, capsys):
    assert "unknown key c3_f" in failure(tmp_path, capsys, TYPICAL + "c3_f = 1e-12\n")


def test_cli_garbled_file_fails(tmp_path, capsys):
    assert "not valid TOML" in failure(tmp_path, capsys, TYPICAL.replace("r_ohm = 11.2e3", "r_ohm = 11.2 kohm"))


def test_cli_text_value_fails(tmp_path, capsys):
    assert "c1_f" in failure(tmp_path, capsys, TYPICAL.replace("c1_f = 20e-12", 'c1_f = "20p"'))


def test_cli_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in failure(tmp_path, capsys, None)


# FIT FILES

def test_fit_round_trip(tmp_path):
    fit = Fit.from_toml(CASES / "model_fit_typical.toml")
    fit.to_toml(tmp_path / "fit.toml")
    assert Fit.from_toml(tmp_path / "fit.toml") == fit


def test_fit_tracked_gain_and_its_magnitude():
    fit = Fit.from_toml(CASES / "model_fit_typical.toml")
    assert fit.kv_hz_per_v == pytest.approx(-1856e6)
    assert LinearLoop.from_fit(fit).kv_hz_per_v == pytest.approx(1856e6)
    assert LinearLoop.from_fit(fit).kp_hz_per_v == pytest.approx(493e6)


def lock_tables(fit, int_up, int_dn, prop_up, prop_dn):
    """The fit with charge tables at 25 ps, 50 ps and 1 ns whose sides run at the given uA up to
    50 ps and at half of it beyond."""
    def table(ua):
        return ((25e-12, ua * 1e-6 * 25e-12), (50e-12, ua * 1e-6 * 50e-12), (1e-9, ua * 1e-6 * 525e-12))
    return dataclasses.replace(fit, pump_charge={"int_up": table(int_up), "int_dn": table(int_dn),
                                                 "prop_up": table(prop_up), "prop_dn": table(prop_dn)})


@pytest.mark.parametrize("sides", [(6.0, 8.0, 30.0, 34.0), (8.0, 6.0, 34.0, 30.0)])
def test_gain_at_lock_is_the_charge_across_zero(sides):
    fit = lock_tables(Fit.from_toml(CASES / "model_fit_typical.toml"), *sides)
    assert fit.gain_at_lock("int", 25e-12) == pytest.approx(7e-6, rel=1e-9)
    assert fit.gain_at_lock("prop", 50e-12) == pytest.approx(32e-6, rel=1e-9)
    # Past 50 ps each side's charge grows at half that, so 1 ns reads (7 x 0.525 / 1) uA.
    assert fit.gain_at_lock("int", 1e-9) == pytest.approx(3.675e-6, rel=1e-9)
    loop = LinearLoop.from_fit(fit, 50e-12)
    assert (loop.i_int_a, loop.i_prop_a) == pytest.approx((7e-6, 32e-6), rel=1e-9)
    assert LinearLoop.from_fit(fit).i_int_a == pytest.approx((fit.i_int_up_a + fit.i_int_dn_a) / 2)


def test_stronger_pumps_at_lock_widen_the_bandwidth():
    fit = Fit.from_toml(CASES / "model_fit_typical.toml")
    weak = LinearLoop.from_fit(lock_tables(fit, 4.0, 4.0, 15.0, 15.0), 50e-12)
    strong = LinearLoop.from_fit(lock_tables(fit, 8.0, 8.0, 30.0, 30.0), 50e-12)
    assert strong.ref_over_bw() < 0.6 * weak.ref_over_bw()


def test_gain_at_lock_without_its_width_fails():
    fit = lock_tables(Fit.from_toml(CASES / "model_fit_typical.toml"), 6.0, 8.0, 30.0, 34.0)
    with pytest.raises(FitError, match="at 100 ps"):
        fit.gain_at_lock("int", 100e-12)
    with pytest.raises(FitError, match="no int_dn"):
        dataclasses.replace(fit, pump_charge={**fit.pump_charge, "int_dn": ((50e-12, 0.3e-15), (1e-9, 1e-15))}).gain_at_lock(
            "int", 25e-12)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("c1_f = 2e-11\n", ""), "missing key c1_f"),
    (lambda text: "c3_f = 1e-12\n" + text, "unknown key c3_f"),
    (lambda text: text + "c3_f = 1e-12\n", "wrong key set"),
    (lambda text: text.replace("c1_f = 2e-11", "c1_f = 20 pF"), "fit.toml"),
    (lambda text: text.replace("c1_f = 2e-11", 'c1_f = "20p"'), "bad value"),
    (lambda text: text.replace("vctrl_v = [0.7, 0.738,", "vctrl_v = [0.738, 0.7,"), "increasing"),
    (lambda text: text.replace("kp_hz_per_v = -590000000.0\n", ""), "end_gains entry has a wrong key set"),
    (lambda text: text.replace("kp_hz_per_v = -590000000.0", 'kp_hz_per_v = "-590 MHz/V"'), "bad value"),
    (lambda text: text.replace("kp_hz_per_v = -590000000.0", "kp_hz_per_v = nan"), "end gains .* invalid"),
    (lambda text: text.replace("r_ohm = 10100.0", "r_ohm = -10100.0"), "r_ohm must be positive"),
    (lambda text: text.split("\n[[end_gains]]")[0], "no end gains at -40 C"),
    (lambda text: text.replace("temp_c = 105.0\nvctrl_v = 0.9714", "temp_c = 27.0\nvctrl_v = 0.9714"),
     "band 5 .* no end gains at 105 C"),
])
def test_fit_rejects_a_bad_file(tmp_path, change, message):
    path = tmp_path / "fit.toml"
    path.write_text(change((CASES / "model_fit_typical.toml").read_text()))
    with pytest.raises(FitError, match=message):
        Fit.from_toml(path)
