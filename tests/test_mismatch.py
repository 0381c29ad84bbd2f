# ============================================================================
# test_mismatch.py  Summer tail margin of every mismatch sample
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import mismatch  # noqa: E402
from rotsa.mismatch import MismatchError  # noqa: E402


def log(margin, error="12.5"):
    return f"wave_mean_pos = 4.9e-01\nvg_cm_err_mv = {error}\ntail_margin_sum_v = {margin}\ncpu: 600.1 s\n"


def write(folder, corner, margins):
    for number, margin in enumerate(margins, start=1):
        path = folder / f"{corner}_sample_{number}"
        path.mkdir()
        (path / "run.log").write_text(log(margin))


def test_each_sample_read_in_order(tmp_path):
    write(tmp_path, "ss_cold", ["1.1e-01", "9.0e-02", "1.3e-01"])
    samples = mismatch.read_samples(tmp_path, "ss_cold", 3)
    assert list(samples) == [1, 2, 3]
    assert samples[2]["tail_margin_sum_v"] == pytest.approx(0.09)
    assert samples[1]["vg_cm_err_mv"] == pytest.approx(12.5)


@pytest.mark.parametrize("margins, expected", [([0.11, 0.04], 2), ([0.04, 0.11], 1)])
def test_worst_is_the_smallest_margin_in_either_order(tmp_path, margins, expected):
    samples = {number: {"tail_margin_sum_v": margin, "vg_cm_err_mv": 0.0}
               for number, margin in enumerate(margins, start=1)}
    number, figures = mismatch.worst(samples)
    assert number == expected
    assert figures["tail_margin_sum_v"] == pytest.approx(0.04)


def test_other_corners_are_not_counted(tmp_path):
    write(tmp_path, "ss_cold", ["1.1e-01", "9.0e-02"])
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MismatchError, match="2 samples at ss_cold, 3 expected"):
        mismatch.read_samples(tmp_path, "ss_cold", 3)


def test_a_sample_without_the_figure_fails(tmp_path):
    write(tmp_path, "ss_cold", ["1.1e-01", "9.0e-02"])
    (tmp_path / "ss_cold_sample_2" / "run.log").write_text("cpu: 600 s\n")
    with pytest.raises(MismatchError, match="tail_margin_sum_v missing"):
        mismatch.read_samples(tmp_path, "ss_cold", 2)


def test_a_garbled_figure_fails(tmp_path):
    write(tmp_path, "ss_cold", ["1.1e-01", "nan"])
    with pytest.raises(MismatchError):
        mismatch.read_samples(tmp_path, "ss_cold", 2)


def test_verdict_follows_the_least_margin(tmp_path, capsys):
    write(tmp_path, "ss_cold", ["1.1e-01", "4.0e-02"])
    assert mismatch.main([str(tmp_path), "--corner", "ss_cold", "--samples", "2", "--min", "0.05"]) == 1
    assert "0.0400 V in sample 2" in capsys.readouterr().out
    assert mismatch.main([str(tmp_path), "--corner", "ss_cold", "--samples", "2", "--min", "0.03"]) == 0
