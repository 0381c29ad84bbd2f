# ============================================================================
# ngspice.py  ngspice runs, logs and waveform files
# ============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np


class SpiceError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

# gmin stepping that fails hands over to source stepping, the last resort
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted"
                      r"|no such vector|no such variable|is not available|^(?!.*gmin stepping failed).*\bfailed",
                      re.IGNORECASE | re.MULTILINE)
REDEFINED = re.compile(r"redefinition of \.subckt (\S+?),? ignored", re.IGNORECASE)


def check_log(text, cells=()):
    """Raise on any ngspice error; a cell may be defined twice only if signoff supplies it."""
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise SpiceError(f"ngspice: {line.strip()}")
    for match in REDEFINED.finditer(text):
        if match.group(1).lower() not in {cell.lower() for cell in cells}:
            raise SpiceError(f"subcircuit {match.group(1)} defined twice and not supplied by signoff")


def parse_figures(text, names):
    """The last value printed as 'name = value' for each name."""
    figures = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
        if not matches:
            raise SpiceError(f"figure {name} missing")
        value = matches[-1].strip()
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            raise SpiceError(f"figure {name} unparsed: {value!r}")
        if not math.isfinite(figures[name]):
            raise SpiceError(f"figure {name} is {value}")
    return figures


def defined_cells(netlist_text):
    return [match.group(1) for match in re.finditer(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                                     re.IGNORECASE | re.MULTILINE)]


# ----------------------------------------------------------------------------
# Decks run outside signoff's own benches
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[2]


def flatten(path, drop, seen=None):
    """Deck text with its .include files inlined and the subcircuits in drop left out."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    if not path.exists():
        raise SpiceError(f"no such deck or include: {path}")
    seen = seen | {path}
    lines, skipping = [], None
    for line in path.read_text().splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if skipping:
            if keyword == ".ends":
                skipping = None
            continue
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() in drop:
            skipping = fields[1]
            continue
        if keyword == ".include" and len(fields) == 2:
            lines.append(flatten(path.parent / fields[1].strip("'\""), drop, seen))
            continue
        lines.append(line)
    if skipping:
        raise SpiceError(f"{path}: .subckt {skipping} has no .ends")
    return "\n".join(lines)


def corner_deck(source, path, header, netlist, cells, params=None, extra=()):
    """A bench deck as signoff would run it at a corner: inlined, with the
    cells that signoff supplies left out, the corner's header and netlist
    ahead of it, $ROOT as the project's folder, and params and extra lines
    at its end."""
    body = flatten(source, {cell.lower() for cell in cells}).replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    lines = [line for line in rest.splitlines() if line.strip().lower() != ".end"]
    # a later .param wins over the deck's own
    lines += [f".param {key} = {value:.12g}" for key, value in (params or {}).items()]
    lines += list(extra)
    path = Path(path)
    path.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + lines + [".end"]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_timed(deck, cells, label="ngspice"):
    """Runs one deck in its own folder under the start-up file that signoff
    names in SPICE_USERINIT_DIR and writes DECK.log. Returns the log, once
    check_log has passed it, and the run's own CPU seconds."""
    deck = Path(deck)
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not os.environ.get("SPICE_USERINIT_DIR") or not init.is_file():
        raise SpiceError("SPICE_USERINIT_DIR names no .spiceinit: signoff's start-up file is missing")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    log_path = deck.with_suffix(".log")
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives this run's own time, also while other runs go on in threads
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{label}: {deck.parent.name}/{deck.name} took {cpu:.1f} s of CPU", file=sys.stderr)
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {deck} (log {log_path})")
    try:
        check_log(text, cells)
    except SpiceError as error:
        raise SpiceError(f"{error} (log {log_path})")
    return text, cpu


def run(deck, cells, label="ngspice"):
    """run_timed's log alone."""
    return run_timed(deck, cells, label)[0]


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, count=None, names=None):
    """Waveforms of a wrdata file written with one scale (wr_singlescale),
    after an optional first line of names (wr_vecnames).

    With names, a dict of the time and those waveforms, which the line of
    names must hold; otherwise (time, [waveforms]) in file order, exactly
    count of them where count is given."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such waveform file")
    header, rows = None, []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not any(_is_number(field) for field in fields):
                header = fields
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            width = len(header) if header else len(rows[0])
            if len(rows[-1]) != width:
                raise SpiceError(f"{path}:{number}: {len(rows[-1])} columns, expected {width}")
    if len(rows) < 2:
        raise SpiceError(f"{path}: no data")
    data = np.array(rows)
    if data.shape[1] < 2:
        raise SpiceError(f"{path}: no waveform beside the time")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: time is not increasing")

    if names is not None:
        if header is None or header[0] != "time":
            raise SpiceError(f"{path}: first line is not a line of names")
        missing = [name for name in names if name not in header]
        if missing:
            raise SpiceError(f"{path}: no column {', '.join(missing)}")
        return {name: data[:, header.index(name)] for name in ["time", *names]}

    waveforms = [data[:, index] for index in range(1, data.shape[1])]
    if count is not None and len(waveforms) != count:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected time and {count} waveforms")
    return data[:, 0], waveforms
