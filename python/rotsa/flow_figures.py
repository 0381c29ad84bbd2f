# ============================================================================
# flow_figures.py  Violations and slack of a finished ORFS run
# ============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path


class FlowError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------


def count_drc(path):
    """Violations listed in the detailed router's DRC report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no DRC report")
    text = path.read_text()
    count = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    if count == 0 and text.strip():
        raise FlowError(f"{path}: text but no violation entry")
    return count


def read_metric(path, key):
    """One number from an ORFS metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no metrics file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def count_unrouted(path):
    """Nets of the final DEF that join two or more pins and carry no wiring."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no DEF")
    match = re.search(r"^NETS\s+(\d+)\s*;(.*?)^END NETS", path.read_text(), flags=re.S | re.M)
    if not match:
        raise FlowError(f"{path}: no NETS section")

    nets = [entry for entry in match.group(2).split(";") if entry.strip()]
    if len(nets) != int(match.group(1)):
        raise FlowError(f"{path}: {len(nets)} nets, the header says {match.group(1)}")

    unrouted = 0
    for entry in nets:
        if not entry.split()[0] == "-":
            raise FlowError(f"{path}: unreadable net {entry.strip()[:60]!r}")
        head = entry.split("+")[0]
        pins = len(re.findall(r"\(\s*\S+\s+\S+\s*\)", head))
        if pins >= 2 and not re.search(r"\+\s*(ROUTED|FIXED|COVER|NOSHIELD)\b", entry):
            unrouted += 1
    return unrouted


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------


def figures(work, platform="sky130hd", design="rotsa_seq", variant="base"):
    """violations, setup_slack_ns and hold_slack_ns of the run in WORK_HOME `work`."""
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    results = work / "results" / platform / design / variant

    drc = count_drc(reports / "5_route_drc.rpt")
    drc_metric = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if drc_metric != drc:
        raise FlowError(f"{reports / '5_route_drc.rpt'}: {drc} violations against {drc_metric} in the metrics")
    antenna = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
    unrouted = count_unrouted(results / "6_final.def")

    # The final report's STA has both corners loaded, so its worst slack is the
    # worse of the two.
    setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = read_metric(logs / "6_report.json", "finish__timing__hold__ws")

    return {
        "violations": int(drc + antenna + unrouted),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and slack of a finished ORFS run")
    parser.add_argument("work", help="the run's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
