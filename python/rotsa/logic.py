# ============================================================================
# logic.py  Sequencer bench and reset test in Icarus
# ============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import cputime
from .cputime import process_seconds

ROOT = Path(__file__).resolve().parents[2]

BENCHES = (
    ("seq_tb", "failures", ("tb/rotsa_seq_tb.sv", "rtl/rotsa_seq.sv", "model/rotsa_model.sv")),
    ("seq_reset", "x_outputs", ("tb/rotsa_seq_reset.sv", "rtl/rotsa_seq.sv")),
)

FAIL_LINES = 20


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The count N of the one line 'name = N' in a bench's output."""
    counts = []
    for line in text.splitlines():
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"not a count line: {line.strip()[:60]!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise BenchError(f"no '{name} = N' line")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} '{name} = N' lines")
    return counts[0]


def run_bench(name, figure, sources, folder, root=ROOT):
    """Compiles and runs one bench, keeps its log, and returns its count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              cwd=root, capture_output=True, text=True)
    if compiled.returncode != 0 or not program.is_file():
        raise BenchError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program)], cwd=root, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode}, see {log}\n{ran.stderr}")

    try:
        count = read_count(ran.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None

    failed = [line for line in ran.stdout.splitlines() if line.startswith("FAIL")]
    for line in failed[:FAIL_LINES]:
        print(line)
    if len(failed) > FAIL_LINES:
        print(f"{len(failed) - FAIL_LINES} more FAIL lines in {log}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.logic",
                                     description="rotsa_seq bench around the model and reset test (Icarus)")
    parser.add_argument("folder", help="folder for the compiled benches and their logs")
    arguments = parser.parse_args(argv)

    counts = []
    for name, figure, sources in BENCHES:
        start = process_seconds()
        try:
            count = run_bench(name, figure, sources, arguments.folder)
        except (OSError, BenchError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {process_seconds() - start:.2f} s CPU")
        counts.append((figure, count))

    for figure, count in counts:
        print(f"{figure} = {count}")
    cputime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
