import subprocess
import sys
from pathlib import Path

import pytest

from quasp import samples

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OUT = CASES / "sample_runs"
NAMES = ["right_sign", "t1_minus_t2_pos_ps", "t1_minus_t2_neg_ps", "ab_pos_mv", "ab_neg_mv", "offset_ps",
         "gain_mv_per_ps"]


def test_figures_are_read_and_the_bench_notes_passed_over():
    text = (OUT / "spec" / "ring_mismatch" / "ss_1v71_105c_sample_1" / "command.log").read_text()
    found = samples.figures(text)
    assert found == {"right_sign": 1, "t1_minus_t2_pos_ps": 4.712, "t1_minus_t2_neg_ps": -4.705, "ab_pos_mv": 21.3,
                     "ab_neg_mv": -30.1, "gain_mv_per_ps": 5.46, "offset_ps": -0.81}


@pytest.mark.parametrize("case, message", [("garbled_figures.log", "offset_ps = '-1.2ps' is not a number"),
                                           ("repeated_figures.log", "right_sign is printed twice")])
def test_a_garbled_or_repeated_figure_fails(case, message):
    with pytest.raises(samples.SampleError, match=message):
        samples.figures((CASES / case).read_text())


def test_the_runs_come_in_sample_order():
    names = [run.name for run in samples.sample_runs(OUT, "ring_mismatch")]
    assert names == [f"ss_1v71_105c_sample_{number}" for number in (1, 2, 3, 10)]


def test_each_sample_gives_its_own_figures_and_failed_runs_are_named():
    rows, failed = samples.sample_figures(OUT, "ring_mismatch", NAMES)
    assert rows == [("ss_1v71_105c_sample_1", [1, 4.712, -4.705, 21.3, -30.1, -0.81, 5.46]),
                    ("ss_1v71_105c_sample_10", [0, 4.744, -4.731, 48.9, 3.2, 5.39, 4.82])]
    assert failed == [("ss_1v71_105c_sample_2", f"printed no {', '.join(NAMES)}"),
                      ("ss_1v71_105c_sample_3", "figure t1_minus_t2_pos_ps = '4.7O1' is not a number")]


def test_a_missing_bench_or_figure_list_fails():
    with pytest.raises(samples.SampleError, match="ring_nokit is missing"):
        samples.sample_runs(OUT, "ring_nokit")
    with pytest.raises(samples.SampleError, match="no figures named"):
        samples.sample_figures(OUT, "ring_mismatch", [])


def test_a_bench_folder_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "ring_mismatch" / "ss_1v71_105c").mkdir(parents=True)
    with pytest.raises(samples.SampleError, match="holds no sample runs"):
        samples.sample_runs(tmp_path, "ring_mismatch")


def test_the_script_prints_a_line_a_sample_and_fails_on_a_failed_run():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sample_figures.py"), str(OUT), "ring_mismatch",
                             "right_sign", "offset_ps"], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "| run | right_sign | offset_ps |", "|---|---|---|",
        "| ss_1v71_105c_sample_1 | 1 | -0.81 |", "| ss_1v71_105c_sample_10 | 0 | 5.39 |",
        "failed: ss_1v71_105c_sample_2: printed no right_sign, offset_ps",
        "failed: ss_1v71_105c_sample_3: figure t1_minus_t2_pos_ps = '4.7O1' is not a number"]
