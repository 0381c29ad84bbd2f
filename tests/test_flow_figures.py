# ============================================================================
# test_flow_figures.py  Violations and slack read from ORFS reports
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rotsa import flow_figures  # noqa: E402
from rotsa.flow_figures import FlowError  # noqa: E402

FLOW_RUN = ROOT / "tests" / "cases" / "flow_run"
BASE = Path("sky130hd") / "rotsa_seq" / "base"


def flow_copy(tmp_path):
    work = tmp_path / "run"
    shutil.copytree(FLOW_RUN, work)
    return work


def test_flow_figures_known_answer():
    # 2 DRC entries, 1 antenna net, 1 two-pin net without wiring; the
    # single-pin net is not counted
    values = flow_figures.figures(FLOW_RUN)
    assert values == {"violations": 4, "setup_slack_ns": pytest.approx(3.2501),
                      "hold_slack_ns": pytest.approx(-0.042)}


def test_flow_figures_printed(capsys):
    assert flow_figures.main([str(FLOW_RUN)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 4", "setup_slack_ns = 3.2501", "hold_slack_ns = -0.0420"]


def test_routed_net_is_not_counted(tmp_path):
    work = flow_copy(tmp_path)
    path = work / "results" / BASE / "6_final.def"
    path.write_text(path.read_text().replace("( clkbuf_0_clk A ) + USE CLOCK",
                                             "( clkbuf_0_clk A ) + USE CLOCK\n      + ROUTED met3 ( 1 2 ) ( 3 * )"))
    assert flow_figures.figures(work)["violations"] == 3


@pytest.mark.parametrize("relative", [
    Path("logs") / BASE / "6_report.json",
    Path("logs") / BASE / "5_2_route.json",
    Path("reports") / BASE / "5_route_drc.rpt",
    Path("results") / BASE / "6_final.def",
])
def test_missing_report_fails(tmp_path, capsys, relative):
    work = flow_copy(tmp_path)
    (work / relative).unlink()
    with pytest.raises(FlowError):
        flow_figures.figures(work)
    assert flow_figures.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 3.2', '{"finish__timing__hold__ws": -0.04}',
                                  '{"finish__timing__setup__ws": NaN, "finish__timing__hold__ws": 0.1}',
                                  '{"finish__timing__setup__ws": "3.2", "finish__timing__hold__ws": 0.1}'])
def test_garbled_timing_metrics_fail(tmp_path, text):
    work = flow_copy(tmp_path)
    (work / "logs" / BASE / "6_report.json").write_text(text)
    with pytest.raises(FlowError):
        flow_figures.figures(work)


def test_drc_report_against_metric_fails(tmp_path):
    work = flow_copy(tmp_path)
    path = work / "reports" / BASE / "5_route_drc.rpt"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(FlowError, match="metrics"):
        flow_figures.figures(work)


def test_garbled_drc_report_fails(tmp_path):
    work = flow_copy(tmp_path)
    (work / "reports" / BASE / "5_route_drc.rpt").write_text("Short at met1\n")
    with pytest.raises(FlowError):
        flow_figures.figures(work)


def test_def_net_count_mismatch_fails(tmp_path):
    work = flow_copy(tmp_path)
    path = work / "results" / BASE / "6_final.def"
    path.write_text(path.read_text().replace("NETS 4 ;", "NETS 5 ;"))
    with pytest.raises(FlowError, match="header"):
        flow_figures.figures(work)
