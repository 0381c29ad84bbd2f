# ============================================================================
# test_logic.py  Sequencer bench runner against known logs and benches
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import logic  # noqa: E402
from rotsa.logic import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# values from tests/cases/make_cases.py
LOGIC_FAILURES = 3
LOGIC_COUNT = 2


# ----------------------------------------------------------------------------
# Count lines
# ----------------------------------------------------------------------------


def test_count_of_bench_log():
    text = (CASES / "logic_bench.log").read_text()
    assert logic.read_count(text, "failures") == LOGIC_FAILURES


def test_count_is_per_name():
    text = "x_outputs = 5\nfailures = 0\n"
    assert logic.read_count(text, "x_outputs") == 5
    assert logic.read_count(text, "failures") == 0


@pytest.mark.parametrize("name", ["logic_garbled.log", "logic_twice.log"])
def test_bad_count_lines_fail(name):
    with pytest.raises(BenchError):
        logic.read_count((CASES / name).read_text(), "failures")


@pytest.mark.parametrize("text", ["", "failures\n", "failures = -1\n", "failures = 1.5\n"])
def test_missing_or_signed_count_fails(text):
    with pytest.raises(BenchError):
        logic.read_count(text, "failures")


# ----------------------------------------------------------------------------
# Compile and run in Icarus
# ----------------------------------------------------------------------------


def test_bench_count_through_icarus(tmp_path):
    count = logic.run_bench("count", "failures", [CASES / "logic_count.sv"], tmp_path)
    assert count == LOGIC_COUNT
    assert (tmp_path / "count.log").is_file()


@pytest.mark.parametrize("name", ["logic_fatal.sv", "logic_silent.sv"])
def test_stopped_or_silent_bench_fails(tmp_path, name):
    with pytest.raises(BenchError):
        logic.run_bench("case", "failures", [CASES / name], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.run_bench("case", "failures", [CASES / "logic_absent.sv"], tmp_path)


def test_main_exits_non_zero_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([str(tmp_path / "run")]) != 0
