# ============================================================================
# cputime.py  CPU time of each bench in a sign-off run folder
# ============================================================================

import argparse
import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

# Every run prints its CPU time last, as "cpu: N s": a deck through
# benches/cputime.sh, a command bench for its own process and its children.
CPU_LINE = re.compile(r"^cpu: (\S+) s\b", re.MULTILINE)


class CpuTimeError(ValueError):
    pass


def process_seconds():
    """User plus system time of this process and its finished children."""
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    return seconds


def report(stream=sys.stderr):
    print(f"cpu: {process_seconds():.1f} s", file=stream)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------


def _last_number(text, path):
    matches = CPU_LINE.findall(text)
    if not matches:
        raise CpuTimeError(f"{path}: no time line")
    try:
        value = float(matches[-1])
    except ValueError:
        raise CpuTimeError(f"{path}: time unreadable: {matches[-1]!r}") from None
    if not value >= 0.0:
        raise CpuTimeError(f"{path}: time {value} is negative")
    return value


def run_seconds(path):
    """Seconds of one run from its run.log (a deck) or command.log (a command)."""
    path = Path(path)
    if not path.is_file():
        raise CpuTimeError(f"{path}: no such log")
    return _last_number(path.read_text(errors="replace"), path)


def group_of(relative):
    """The bench of a run folder spec/BENCH/RUN, or "fault NAME" for a
    fault's run folder faults/NAME/run/spec/BENCH/RUN; None for a folder
    that holds no bench run (signoff's own logs)."""
    parts = Path(relative).parts
    if "spec" not in parts:
        return None
    at = parts.index("spec")
    if len(parts) < at + 3:
        raise CpuTimeError(f"{relative}: not a run folder of a bench")
    if parts[0] == "faults" and at >= 2:
        return f"fault {parts[1]}"
    return parts[at + 1]


def collect(folder):
    """{bench: [runs, seconds]} over every run log below a sign-off folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CpuTimeError(f"{folder}: no such sign-off folder")
    table = defaultdict(lambda: [0, 0.0])
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        group = group_of(log.relative_to(folder).parent)
        if group is None:
            continue
        entry = table[group]
        entry[0] += 1
        entry[1] += run_seconds(log)
    if not table:
        raise CpuTimeError(f"{folder}: no run logs")
    return dict(table)


def rst_table(table):
    rows = [(name, str(runs), f"{seconds / 60:.2f}") for name, (runs, seconds) in sorted(table.items())]
    rows.append(("Sum", str(sum(runs for runs, _ in table.values())),
                 f"{sum(seconds for _, seconds in table.values()) / 60:.2f}"))
    header = ("Bench", "Runs", "Minutes")
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(3)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.cputime",
                                     description="Minutes of each bench in a sign-off run folder")
    parser.add_argument("folder", help="the run's folder, for example build/signoff/rotsa")
    arguments = parser.parse_args(argv)
    try:
        table = collect(arguments.folder)
    except (OSError, CpuTimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(rst_table(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
