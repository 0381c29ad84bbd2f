# ============================================================================
# test_cputime.py  CPU time of each bench in a sign-off run folder
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import cputime  # noqa: E402
from rotsa.cputime import CpuTimeError  # noqa: E402

DECK_LOG = """No. of Data Rows : 9840
cpu: 12.5 s
Total analysis time (seconds) = 49.7567
cpu: 370.25 s
"""


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_deck_run_takes_its_last_cpu_line(tmp_path):
    write(tmp_path, "run.log", DECK_LOG)
    assert cputime.run_seconds(tmp_path / "run.log") == pytest.approx(370.25)


def test_command_run_takes_its_cpu_line(tmp_path):
    write(tmp_path, "command.log", "blocks: 30.2 s of CPU in ngspice at tt\nsndr_peak_db = 52.4\ncpu: 55.5 s\n")
    assert cputime.run_seconds(tmp_path / "command.log") == pytest.approx(55.5)


@pytest.mark.parametrize("text", ["", "cpu: 1x s\n", "Total analysis time (seconds) = 3\n", "cpu: -2 s\n"])
def test_garbled_or_missing_time_fails(tmp_path, text):
    write(tmp_path, "run.log", text)
    with pytest.raises(CpuTimeError):
        cputime.run_seconds(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        cputime.run_seconds(tmp_path / "run.log")


def test_runs_are_summed_by_bench_and_fault(tmp_path):
    write(tmp_path, "spec/dc/tt/run.log", "cpu: 300 s\n")
    write(tmp_path, "spec/dc/ss_cold/run.log", "cpu: 420 s\n")
    write(tmp_path, "spec/dc/ss_cold/post.log", "err_pct_fs = 0.39\n")
    write(tmp_path, "spec/model/tt/command.log", "cpu: 60 s\n")
    write(tmp_path, "faults/ck0_third/run/spec/eld/tt/command.log", "cpu: 90 s\n")
    write(tmp_path, "faults/ck0_third/run.log", "signoff's own log of the fault\n")
    table = cputime.collect(tmp_path)
    assert table == {"dc": [2, 720.0], "model": [1, 60.0], "fault ck0_third": [1, 90.0]}
    text = cputime.rst_table(table)
    assert "dc" in text and "12.00" in text and "Sum" in text and "14.50" in text


def test_a_run_without_its_time_fails_the_whole_table(tmp_path):
    write(tmp_path, "spec/dc/tt/run.log", "cpu: 300 s\n")
    write(tmp_path, "spec/dc/ss_cold/run.log", "doAnalyses: TRAN: Timestep too small\n")
    with pytest.raises(CpuTimeError, match="ss_cold"):
        cputime.collect(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(CpuTimeError):
        cputime.collect(tmp_path)
    with pytest.raises(CpuTimeError):
        cputime.collect(tmp_path / "none")


def test_own_time_is_reported(capsys):
    cputime.report(sys.stdout)
    assert capsys.readouterr().out.startswith("cpu: ")
