# ============================================================================
# settings.py  Judgement of simulator settings for the loop benches
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bitstream, blocks, ngspice, tracking

ROOT       = Path(__file__).resolve().parents[2]
FOLDER     = ROOT / "settings"
CANDIDATES = FOLDER / "candidates.toml"
SOURCES    = ROOT / "benches" / "sources.inc"
LOOP       = ROOT / "netlist" / "loop.spice"
INT1       = ROOT / "netlist" / "int1.spice"
COEFFS     = ROOT / "netlist" / "coeffs.spice"
PASSIVES   = ROOT / "benches" / "blocks" / "passives.sp"

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------
# Fixed before any candidate was tried; see doc/cpu_time.rst, section 2.

WAVE_TOLERANCE = 1e-3       # of each waveform's swing, x1, x2 and v
EDGE_TOLERANCE = 5e-12      # s, every comparator, core-output and DAC edge
DC_BIAS_LIMIT  = 0.1        # % FS, mean candidate - reference over the dc runs

# ----------------------------------------------------------------------------
# Replay timing
# ----------------------------------------------------------------------------

PERIOD     = 7.8125e-9
RELEASE    = 16 * PERIOD    # int_rst falls, as in the loop benches
GRID_STEP  = 5e-12          # common grid of the waveform comparison
EDGE_START = 2 * PERIOD     # edges before this belong to the operating point
MATCH      = PERIOD / 4     # an edge further than this from its pair is unmatched
RAMP       = 100e-12        # DAC drive levels, 0 to 100%
LEAD       = 100e-12        # drive level's centre ahead of the recorded edge

CLOSED_COLUMNS = ("clk", "bs", "qb", "comp", "x1p", "x1n", "x2p", "x2n", "vp", "vn")
REPLAY_COLUMNS = ("clk", "bs", "qb", "comp", "x1p", "x1n", "x2p", "x2n", "vp", "vn", "d", "db")
WAVES          = (("x1", "x1p", "x1n"), ("x2", "x2p", "x2n"), ("v", "vp", "vn"))
EDGES          = ("comp", "bs", "qb", "d", "db")


class SettingsError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Settings and decks
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Setting:
    name: str
    step: str
    options: str
    clock: str


def read_candidates(path=CANDIDATES):
    """Reference, tighter and sign-off settings, and the candidates in order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SettingsError(f"{path}: {error}") from None

    def setting(name, entry):
        missing = [key for key in ("step", "options", "clock") if key not in entry]
        if missing:
            raise SettingsError(f"{path}: {name} has no {', '.join(missing)}")
        if entry["clock"] not in ("pulse", "smooth"):
            raise SettingsError(f"{path}: {name} has clock {entry['clock']!r}, not pulse or smooth")
        if entry["step"] and seconds(entry["step"]) <= 0:
            raise SettingsError(f"{path}: {name} has step {entry['step']!r}")
        return Setting(name, entry["step"], entry["options"], entry["clock"])

    fixed = {}
    for name in ("reference", "tighter", "signoff"):
        if name not in table:
            raise SettingsError(f"{path}: no [{name}] table")
        fixed[name] = setting(name, table[name])
    candidates = []
    for entry in table.get("candidate", []):
        if "name" not in entry:
            raise SettingsError(f"{path}: a candidate has no name")
        candidates.append(setting(entry["name"], entry))
    names = [item.name for item in candidates] + list(fixed)
    if len(set(names)) != len(names):
        raise SettingsError(f"{path}: a name is used twice")
    return fixed, candidates


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?\s*", text, re.IGNORECASE)
    if not match:
        raise SettingsError(f"time {text!r} unreadable")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


TRAN  = re.compile(r"^(\s*tran\s+\S+\s+\S+)\s*$", re.IGNORECASE | re.MULTILINE)
CLOCK = re.compile(r"^VCLK\s.*$", re.IGNORECASE | re.MULTILINE)


def smooth_clock():
    """Clock without breakpoints, crossing mid-supply where the PULSE clock
    does (rising at 50 ps, falling at half a period and 50 ps), its 10% to
    90% edge of 80 ps as that of the PULSE clock's 100 ps ramp."""
    sharpness = 2 * math.atanh(0.8) * PERIOD / (2 * math.pi * 80e-12)
    return (f"BCLK clk0 0 V = {{vdd}}*0.5*(1 + tanh({sharpness:.6g}*sin(2*{math.pi:.15g}*(time - 50p)/{{tper}})))")


def apply_setting(text, setting):
    """Deck text with the setting's step limit, options and clock; the deck
    must hold exactly one control-section tran line and, for another clock,
    exactly one VCLK line."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise SettingsError(f"{len(lines)} tran lines in the deck, one expected")
    if setting.step:
        text = TRAN.sub(lambda match: f"{match.group(1)} 0 {setting.step}", text)
    if setting.clock == "smooth":
        clocks = CLOCK.findall(text)
        if len(clocks) != 1:
            raise SettingsError(f"{len(clocks)} VCLK lines in the deck, one expected")
        text = CLOCK.sub(lambda match: smooth_clock(), text)
    if setting.options:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.options {setting.options}\n{rest}"
    return text


def write_deck(folder, name, deck, header, netlist, cells, setting, extra=""):
    """A run folder's deck: the deck inlined with signoff's cells left out,
    after the corner's header and netlist, with the setting applied."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    try:
        ngspice.corner_deck(deck, path, header, netlist, cells, extra=extra.splitlines())
    except ngspice.SpiceError as error:
        raise SettingsError(str(error)) from None
    path.write_text(apply_setting(path.read_text(), setting))
    return path


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------


def run_one(deck, cells):
    """Runs one deck in its folder; returns its CPU seconds (user + system)."""
    try:
        return ngspice.run_timed(deck, cells, "settings")[1]
    except ngspice.SpiceError as error:
        raise SettingsError(str(error)) from None


def run_all(decks, cells, jobs):
    """CPU seconds of each deck, at most jobs ngspice runs at once."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_one, deck, cells) for deck in decks]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Waveforms and edges
# ----------------------------------------------------------------------------


def read_record(path, names):
    """Named waveforms of a wrdata record written with one scale."""
    try:
        time, columns = tracking.read_columns(path, len(names))
    except tracking.TrackingError as error:
        raise SettingsError(str(error)) from None
    return time, dict(zip(names, columns))


def deviation(reference, candidate, start, stop, step=GRID_STEP):
    """Largest |candidate - reference| over [start, stop] on a common grid,
    as a fraction of the reference's peak-to-peak swing there. Each is a
    (time, value) pair and is interpolated linearly."""
    for time, _ in (reference, candidate):
        if time[0] > start or time[-1] < stop:
            raise SettingsError(f"waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not cover "
                                f"{start:.4g} s to {stop:.4g} s")
    grid = np.arange(start, stop, step)
    ref = np.interp(grid, *reference)
    swing = float(np.ptp(ref))
    if not swing > 0:
        raise SettingsError("the reference waveform has no swing")
    return float(np.max(np.abs(np.interp(grid, *candidate) - ref))) / swing


def edges(time, value, level, start=EDGE_START):
    """Crossings of level after start, with +1 rising and -1 falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    keep = times >= start
    return times[keep], directions[keep]


def edge_shift(reference, candidate, match=MATCH):
    """Largest |shift| of the candidate's edges against the reference's, and
    the count of edges of either left without a pair of the same direction
    within match."""
    ref_times, ref_dirs = reference
    cand_times, cand_dirs = candidate
    worst, paired = 0.0, 0
    used = np.zeros(cand_times.size, dtype=bool)
    for time, direction in zip(ref_times, ref_dirs):
        choices = np.nonzero((cand_dirs == direction) & ~used)[0]
        if choices.size == 0:
            continue
        best = choices[np.argmin(np.abs(cand_times[choices] - time))]
        if abs(cand_times[best] - time) <= match:
            used[best] = True
            paired += 1
            worst = max(worst, abs(cand_times[best] - time))
    unmatched = (ref_times.size - paired) + (cand_times.size - paired)
    return worst, unmatched


def loop_delays(clock_rises, output_edges, period=PERIOD):
    """Loop delay of each output edge in clocks: from the rising clock edge on
    which the comparator sampled (one before the edge that retimed it)."""
    clock_rises = np.asarray(clock_rises)
    delays = []
    for time in output_edges:
        earlier = clock_rises[clock_rises < time]
        if earlier.size == 0:
            raise SettingsError(f"output edge at {time:.4g} s before any clock edge")
        delays.append((time - earlier[-1]) / period + 1)
    return np.array(delays)


def differential(record, plus, minus):
    time, columns = record
    return time, columns[plus] - columns[minus]


def compare(reference, candidate, vdd, start, stop):
    """Deviations of a candidate's replay from the reference replay, and
    whether each is within its tolerance."""
    figures = {}
    for name, plus, minus in WAVES:
        figures[f"{name}_dev_pct"] = 100 * deviation(differential(reference, plus, minus),
                                                     differential(candidate, plus, minus), start, stop)
    unmatched = 0
    for name in EDGES + ("clk",):
        shift, missing = edge_shift(edges(reference[0], reference[1][name], vdd / 2),
                                    edges(candidate[0], candidate[1][name], vdd / 2))
        figures[f"{name}_shift_ps"] = 1e12 * shift
        unmatched += missing

    # loop delay, paired edge by edge like the edges above
    delays = []
    for record in (reference, candidate):
        time, columns = record
        rises = edges(time, columns["clk"], vdd / 2, start=0.0)
        rises = rises[0][rises[1] > 0]
        times, directions = edges(time, columns["bs"], vdd / 2)
        delays.append((times, directions, loop_delays(rises, times)))
    figures["loop_delay_ref_clk"] = float(np.max(delays[0][2]))
    figures["loop_delay_clk"] = float(np.max(delays[1][2]))
    shift, _ = edge_shift((delays[0][2] * PERIOD, delays[0][1]), (delays[1][2] * PERIOD, delays[1][1]))
    figures["loop_delay_shift_ps"] = 1e12 * shift
    figures["unmatched_edges"] = unmatched

    passed = bool(unmatched == 0
              and all(figures[f"{name}_dev_pct"] <= 100 * WAVE_TOLERANCE for name, _, _ in WAVES)
              and all(figures[f"{name}_shift_ps"] <= 1e12 * EDGE_TOLERANCE for name in EDGES)
              and figures["loop_delay_shift_ps"] <= 1e12 * EDGE_TOLERANCE)
    return {key: float(value) for key, value in figures.items()}, passed


# ----------------------------------------------------------------------------
# DAC drive from the closed loop's record
# ----------------------------------------------------------------------------


def drive_level(name, time, value, vdd, ramp=RAMP, lead=LEAD):
    """Behavioural source that follows a recorded logic waveform: each of its
    edges becomes a ramp centred lead ahead of it, so that two inverters
    switch their output near the recorded time."""
    times, directions = edges(time, value, vdd / 2, start=0.0)
    if times.size and np.any(np.diff(times) < ramp + 1e-12):
        raise SettingsError(f"{name}: recorded edges closer than one drive ramp")
    level = vdd if value[0] > vdd / 2 else 0.0
    points = [(0.0, level)]
    for edge, direction in zip(times, directions):
        centre = max(edge - lead, ramp)
        points.append((centre - ramp / 2, level))
        level = vdd if direction > 0 else 0.0
        points.append((centre + ramp / 2, level))

    # a behavioural pwl() goes on with its last slope after its last point
    points.append((points[-1][0] + 1.0, level))
    body = ",\n+ ".join(f"{t:.6e}, {v:.6g}" for t, v in points)
    return f"B{name} {name} 0 V = pwl(time,\n+ {body})\n"


def drive_sources(record, vdd):
    """datp and datn of replay.sp from the closed loop's bs and db. The
    retiming flip-flop's two outputs switch at different delays, so each
    follows its own record."""
    time, columns = record
    return ("\n* DAC drive levels from the closed loop's record\n"
            + drive_level("datp", time, columns["bs"], vdd) + drive_level("datn", time, columns["qb"], vdd))


# ----------------------------------------------------------------------------
# Continuous DC figure
# ----------------------------------------------------------------------------


def resistor_units(text, prefix, length="rin_l"):
    """Count of rin-sized resistor units on the lines whose name starts with prefix."""
    pattern = re.compile(rf"^{prefix}\w*\s.*\bl={{{length}}}", re.IGNORECASE | re.MULTILINE)
    return len(pattern.findall(text))


def resistor_strings(text, prefix, top):
    """Count of resistor lines whose name starts with prefix and whose first
    node is top: the parallel strings of a resistor made of units."""
    pattern = re.compile(rf"^{prefix}\w*\s+{top}\s", re.IGNORECASE | re.MULTILINE)
    return len(pattern.findall(text))


def param_value(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if match is None:
        raise SettingsError(f".param {name} not found")
    return float(match.group(1))


@dataclass(frozen=True)
class Loop:
    rin: float      # ohm, nominal, one side
    c1: float       # F, nominal
    rref: float     # ohm, nominal, as the DAC sees it (vref over its current)
    vref: float     # V


def loop_from_netlist(coeffs=COEFFS, loop=LOOP, int1=INT1, sources=SOURCES):
    """Nominal Rin, C1 and Rref and vref from the netlists. Rref is made of
    the same units as Rin, in parallel strings, and the reference master runs
    at as many times the DAC's current as there are strings, so the DAC sees
    Rin's value times the ratio of units in one string."""
    parts = blocks.nominal_parts(Path(coeffs).read_text())
    for key in ("rin", "c1"):
        if key not in parts:
            raise SettingsError(f"no nominal {key} in the coeffs table")
    rin_units = resistor_units(Path(int1).read_text(), "XRINP")
    loop_text = Path(loop).read_text()
    rref_units = resistor_units(loop_text, "XRREF")
    strings = resistor_strings(loop_text, "XRREF", "rref")
    if rin_units == 0 or rref_units == 0 or strings == 0:
        raise SettingsError(f"Rin of {rin_units} units and Rref of {rref_units} in {strings} strings: "
                            "all must be found")
    if rref_units % strings:
        raise SettingsError(f"Rref's {rref_units} units do not split into {strings} equal strings")
    vref = param_value(Path(sources).read_text(), "vrefv")
    return Loop(parts["rin"], parts["c1"], parts["rin"] * rref_units / strings / rin_units, vref)


def dc_scale(loop, rc_factor, clocks, period):
    """Bitstream-mean equivalent of one volt of x1 change over a window.

    C1 dx1/dt = u/Rin - 2 y vref/Rref (y = +-1, differential, int1 inverting
    with the DAC's d high pulling x1 negative), so over N clocks
    mean(y) - level = -C1 Rref dx1 / (2 vref N T). Rref C1 moves with the
    corner's RC factor, as Rin C1 does, since Rref is made of Rin's units."""
    if rc_factor <= 0 or clocks <= 0 or period <= 0:
        raise SettingsError("RC factor, clocks and period must be positive")
    return rc_factor * loop.c1 * loop.rref / (2 * loop.vref * clocks * period)


def continuous_dc(bits, after, x1_start, x1_end, level, scale, edge_fraction):
    """DC figure in % FS without the one-bit step: the window's bit mean, the
    first integrator's change over the window added back, less the level.

    x1 is read at the middle of the window's first and last-plus-one clock
    periods, so the span holds only the later part of the first bit's DAC
    period and the earlier part of the next bit's (after); edge_fraction is
    the DAC's switching point within the period, from the bitstream's
    edges."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0 or after not in (-1, 1) or not np.all(np.isin(bits, (-1, 1))):
        raise SettingsError("bits must be +-1")
    if not 0 <= edge_fraction < 0.5:
        raise SettingsError(f"DAC switching at {edge_fraction:.3g} of the period, not before mid-period")
    share = 0.5 - edge_fraction
    mean = float(np.mean(bits)) + share * (after - bits[0]) / bits.size
    return 100.0 * (mean + scale * (x1_end - x1_start) - level) / bitstream.FULL_SCALE


def edge_fraction(time, bs, vdd, period=PERIOD):
    """Median position of the bitstream's edges within the clock period."""
    times, _ = edges(time, bs, vdd / 2, start=0.0)
    if times.size == 0:
        raise SettingsError("the bitstream has no edges")
    return float(np.median(np.mod(times, period))) / period


def dc_run_figures(folder, rc_factor, loop, log="run.log", waveform="bs.txt"):
    """Continuous DC figures of both windows of one dc bench run."""
    folder = Path(folder)
    log_path = folder / log
    if not log_path.is_file():
        raise SettingsError(f"{log_path}: no such log")
    names = tracking.DC_NAMES + ("x1_tp_v", "x1_tm_v", "x1_tn_v", "x1_te_v")
    try:
        deck = ngspice.parse_figures(log_path.read_text(errors="replace"), list(names))
    except ngspice.SpiceError as error:
        raise SettingsError(f"{log_path}: {error}") from None
    time, (value,) = tracking.read_columns(folder / waveform, 1)
    period, vdd, level = deck["dc_period_s"], deck["dc_vdd_v"], deck["dc_level"]
    clocks = tracking.CLOCKS
    scale = dc_scale(loop, rc_factor, clocks, period)
    fraction = edge_fraction(time, value, vdd, period)
    figures = {}
    for sign, start, x1a, x1b, target in (("pos", "dc_window_pos_s", "x1_tp_v", "x1_tm_v", level),
                                          ("neg", "dc_window_neg_s", "x1_tn_v", "x1_te_v", -level)):
        try:
            bits = bitstream.bits_from_waveform(time, value, deck[start], vdd / 2, period=period,
                                                count=clocks + 1)
        except bitstream.MeasurementError as error:
            raise SettingsError(f"{folder}: {error}") from None
        figures[f"dc_{sign}_pct"] = continuous_dc(bits[:clocks], int(bits[clocks]), deck[x1a], deck[x1b],
                                                  target, scale, fraction)
        figures[f"err_{sign}_pct"] = 100.0 * (bitstream.mean(bits[:clocks]) - target) / bitstream.FULL_SCALE
    return figures


def bias(differences):
    """Mean and sample standard deviation of candidate - reference over runs."""
    values = np.asarray(differences, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SettingsError("the bias needs at least two finite differences")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# ----------------------------------------------------------------------------
# Replay at one corner
# ----------------------------------------------------------------------------


def choose(fixed, candidates, names):
    """The settings named, in order; all but the reference when names is empty."""
    known = {**{item.name: item for item in candidates}, **fixed}
    if not names:
        return [fixed["tighter"], fixed["signoff"]] + candidates
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SettingsError(f"unknown setting {', '.join(unknown)}; settings/candidates.toml names "
                            f"{', '.join(known)}")
    return [known[name] for name in names if name != "reference"]


def replay(out, names, jobs):
    """Closed-loop record and open-loop replays at the signoff corner; returns
    the figures of each setting against the reference."""
    corner = blocks.corner_from_environment()
    cells = ngspice.defined_cells(corner.netlist.read_text())
    fixed, candidates = read_candidates()
    settings = choose(fixed, candidates, names)
    reference = fixed["reference"]
    out = Path(out)

    # closed-loop record at the reference settings
    closed = write_deck(out / "closed", "closed", FOLDER / "closed.sp", corner.header, corner.netlist,
                        cells, reference)
    closed_cpu = run_all([closed], cells, 1)[0]
    record = read_record(out / "closed" / "closed.txt", CLOSED_COLUMNS)
    extra = drive_sources(record, corner.vdd)

    # replays
    runs = [reference] + settings
    decks = [write_deck(out / setting.name, "replay", FOLDER / "replay.sp", corner.header, corner.netlist,
                        cells, setting, extra) for setting in runs]
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {setting.name: pool.submit(run_one, deck, cells) for setting, deck in zip(runs, decks)}
        for name, future in futures.items():
            try:
                results[name] = {"cpu_s": future.result()}
            except SettingsError as error:
                results[name] = {"error": str(error)}
    if "error" in results[reference.name]:
        raise SettingsError(f"reference replay: {results[reference.name]['error']}")

    start, stop = RELEASE, record[0][-1] - PERIOD
    base = read_record(out / reference.name / "replay.txt", REPLAY_COLUMNS)
    for setting in settings:
        entry = results[setting.name]
        entry.update({"step": setting.step, "options": setting.options, "clock": setting.clock})
        if "error" in entry:
            entry["passed"] = False
            continue
        try:
            figures, passed = compare(base, read_record(out / setting.name / "replay.txt", REPLAY_COLUMNS),
                                      corner.vdd, start, stop)
        except SettingsError as error:
            entry.update({"error": str(error), "passed": False})
            continue
        entry.update(figures)
        entry["passed"] = passed

    # how closely the reference replay follows the closed loop it replays
    fidelity = {}
    for name, plus, minus in WAVES:
        fidelity[f"{name}_dev_pct"] = 100 * deviation(differential(record, plus, minus),
                                                      differential(base, plus, minus), start, stop)
    for closed_name, replay_name in (("bs", "d"), ("qb", "db")):
        shift, unmatched = edge_shift(edges(record[0], record[1][closed_name], corner.vdd / 2),
                                      edges(base[0], base[1][replay_name], corner.vdd / 2))
        fidelity.update({f"{replay_name}_shift_ps": 1e12 * shift, f"{replay_name}_unmatched": unmatched})

    document = {"corner": corner.name, "vdd": corner.vdd, "closed_cpu_s": closed_cpu,
                "reference": {"step": reference.step, "options": reference.options, "clock": reference.clock,
                              "cpu_s": results[reference.name]["cpu_s"]},
                "fidelity": fidelity, "settings": {setting.name: results[setting.name] for setting in settings},
                "tolerances": {"wave_pct": 100 * WAVE_TOLERANCE, "edge_ps": 1e12 * EDGE_TOLERANCE}}
    (out / "replay.json").write_text(json.dumps(document, indent=2) + "\n")
    return document


def replay_lines(document):
    lines = [f"reference_cpu_s = {document['reference']['cpu_s']:.1f}",
             f"closed_cpu_s = {document['closed_cpu_s']:.1f}"]
    lines += [f"fidelity_{key} = {value:.6g}" for key, value in document["fidelity"].items()]
    for name, entry in document["settings"].items():
        for key, value in entry.items():
            if isinstance(value, bool):
                lines.append(f"{name}_{key} = {int(value)}")
            elif isinstance(value, (int, float)):
                lines.append(f"{name}_{key} = {value:.6g}")
            elif key == "error":
                lines.append(f"{name}: {value}")
    return lines


# ----------------------------------------------------------------------------
# Continuous DC figure over the dc bench's runs
# ----------------------------------------------------------------------------

NOMINAL = ("tt", "ss_cold", "ff_hot")


def run_folders(reference):
    """The dc bench's run folders under reference: each corner and sample."""
    reference = Path(reference)
    folders = sorted(path for path in reference.iterdir() if (path / "run.sp").is_file())
    if not folders:
        raise SettingsError(f"{reference}: no run folders")
    for folder in folders:
        for name in ("run.log", "bs.txt", "cells.spice"):
            if not (folder / name).is_file():
                raise SettingsError(f"{folder}: no {name}")
    return folders


def corner_of(folder):
    name = Path(folder).name
    corner = name.split("_sample_")[0]
    if corner not in NOMINAL:
        raise SettingsError(f"{folder}: corner {corner} is not one of {', '.join(NOMINAL)}")
    return corner


def header_lines(run_sp):
    """The corner's header of a signoff run deck, up to its cells."""
    lines = Path(run_sp).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return lines[:index + 1]
    raise SettingsError(f"{run_sp}: no .include cells.spice")


def corner_rc_factor(folder, out, cells):
    """RC factor of the corner from the passives deck, under the header of
    the corner's own run (no mismatch)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(folder) / "cells.spice", out / "cells.spice")
    lines = header_lines(Path(folder) / "run.sp") + [f".include {PASSIVES}", ".end"]
    (out / "passives.sp").write_text("\n".join(lines) + "\n")
    run_one(out / "passives.sp", cells)
    try:
        figures = ngspice.parse_figures((out / "passives.log").read_text(errors="replace"), ["rin_ohm", "c1_f"])
        return blocks.rc_factor(figures["rin_ohm"], figures["c1_f"], blocks.nominal_parts(COEFFS.read_text()))
    except ngspice.SpiceError as error:
        raise SettingsError(f"passives at {Path(folder).name}: {error}") from None


def dc_candidate(reference, out, setting, jobs):
    """Runs the dc bench's decks of reference again with the setting, and
    judges the bias of the continuous DC figure."""
    reference, out = Path(reference), Path(out)
    folders = run_folders(reference)
    init = reference / "spice" / ".spiceinit"
    if not init.is_file():
        raise SettingsError(f"{init}: signoff's start-up file was not kept with the runs")
    os.environ["SPICE_USERINIT_DIR"] = str(init.parent.resolve())
    cells = ngspice.defined_cells((folders[0] / "cells.spice").read_text())
    loop = loop_from_netlist()

    factors = {}
    for corner in sorted({corner_of(folder) for folder in folders}):
        factors[corner] = corner_rc_factor(reference / corner, out / "passives" / corner, cells)

    decks = []
    for folder in folders:
        target = out / folder.name
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(folder / "cells.spice", target / "cells.spice")
        (target / "run.sp").write_text(apply_setting((folder / "run.sp").read_text(), setting))
        decks.append(target / "run.sp")
    cpu = run_all(decks, cells, jobs)

    runs = {}
    for folder, seconds_used in zip(folders, cpu):
        factor = factors[corner_of(folder)]
        ref = dc_run_figures(folder, factor, loop)
        cand = dc_run_figures(out / folder.name, factor, loop)
        runs[folder.name] = {"rc_factor": factor, "cpu_s": seconds_used,
                             **{f"ref_{key}": value for key, value in ref.items()},
                             **{f"cand_{key}": value for key, value in cand.items()}}
    return judge_dc(runs, setting)


def judge_dc(runs, setting):
    summary = {}
    passed = True
    for sign in ("pos", "neg"):
        differences = [entry[f"cand_dc_{sign}_pct"] - entry[f"ref_dc_{sign}_pct"] for entry in runs.values()]
        mean, spread = bias(differences)
        summary[f"bias_{sign}_pct"] = mean
        summary[f"spread_{sign}_pct"] = spread
        summary[f"worst_{sign}_pct"] = float(np.max(np.abs(differences)))
        passed = passed and abs(mean) <= DC_BIAS_LIMIT
    summary["cpu_s"] = float(sum(entry["cpu_s"] for entry in runs.values()))
    summary["passed"] = passed
    return {"setting": setting.__dict__, "limit_pct": DC_BIAS_LIMIT, "summary": summary, "runs": runs}


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

COLUMNS = (("cpu_s", "CPU s", "{:.0f}"), ("x1_dev_pct", "x1 %", "{:.3f}"), ("x2_dev_pct", "x2 %", "{:.3f}"),
           ("v_dev_pct", "v %", "{:.3f}"), ("comp_shift_ps", "comp ps", "{:.1f}"),
           ("bs_shift_ps", "q ps", "{:.1f}"), ("qb_shift_ps", "qb ps", "{:.1f}"), ("d_shift_ps", "d ps", "{:.1f}"),
           ("db_shift_ps", "db ps", "{:.1f}"), ("loop_delay_shift_ps", "delay ps", "{:.1f}"))


def against_signoff(folder, document):
    """The same comparison with the sign-off settings' replay as the base, for
    the record: how far each setting moves from what the benches run now."""
    base_path = Path(folder) / "signoff" / "replay.txt"
    if not base_path.is_file():
        return []
    base = read_record(base_path, REPLAY_COLUMNS)
    start, stop = RELEASE, base[0][-1] - PERIOD
    if "vdd" not in document:
        raise SettingsError(f"{folder}/replay.json holds no supply")
    vdd = document["vdd"]
    lines = [f"  against the sign-off settings' replay at {document['corner']}:"]
    for name, entry in document["settings"].items():
        record_path = Path(folder) / name / "replay.txt"
        if name == "signoff" or "error" in entry or not record_path.is_file():
            continue
        figures, _ = compare(base, read_record(record_path, REPLAY_COLUMNS), vdd, start, stop)
        cells = [form.format(figures[key]) if key in figures else "-" for key, _, form in COLUMNS[1:]]
        lines.append("  " + " ".join(f"{cell:>9s}" for cell in [""] + cells) + f"  {name}")
    return lines


def verdict(folder):
    """Table lines of every replay and dc judgement under folder, and the
    names of the settings that passed the replay at every corner judged."""
    folder = Path(folder)
    replays = sorted((folder / "replay").glob("*/replay.json"))
    if not replays:
        raise SettingsError(f"{folder}/replay: no replay.json")
    lines, passed = [], None
    for path in replays:
        document = json.loads(path.read_text())
        reference = document["reference"]
        lines.append(f"replay at {document['corner']}: reference {reference['options']}, "
                     f"step {reference['step'] or '250p'}, {reference['cpu_s']:.0f} s of CPU")
        lines.append("  " + " ".join(f"{title:>9s}" for _, title, _ in COLUMNS) + "  setting")
        corner_passed = set()
        for name, entry in document["settings"].items():
            if "error" in entry:
                lines.append(f"  failed to run: {name}: {entry['error']}")
                continue
            cells = [form.format(entry[key]) if key in entry else "-" for key, _, form in COLUMNS]
            mark = "pass" if entry["passed"] else "fail"
            lines.append("  " + " ".join(f"{cell:>9s}" for cell in cells) + f"  {name} {mark}")
            if entry["passed"]:
                corner_passed.add(name)
        passed = corner_passed if passed is None else passed & corner_passed
        lines += against_signoff(path.parent, document)
    for path in sorted((folder / "dc").glob("*/dc.json")):
        summary = json.loads(path.read_text())["summary"]
        lines.append(f"dc runs of {path.parent.name}: bias {summary['bias_pos_pct']:+.3f} / "
                     f"{summary['bias_neg_pct']:+.3f} % FS, spread {summary['spread_pos_pct']:.3f} / "
                     f"{summary['spread_neg_pct']:.3f} % FS, {summary['cpu_s']:.0f} s of CPU, "
                     + ("pass" if summary["passed"] else "fail"))
    return lines, sorted(passed - {"tighter"})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.settings",
                                     description="Judgement of simulator settings for the loop benches")
    commands = parser.add_subparsers(dest="command", required=True)
    replay_parser = commands.add_parser("replay", help="open-loop replay at the corner of a signoff command bench")
    replay_parser.add_argument("--out", required=True)
    replay_parser.add_argument("--settings", default=os.environ.get("SETTINGS_CANDIDATES", ""),
                               help="comma-separated names from settings/candidates.toml (default: all)")
    replay_parser.add_argument("--jobs", type=int, default=int(os.environ.get("SETTINGS_JOBS", "4")))
    dc_parser = commands.add_parser("dc", help="a candidate's dc runs against the sign-off runs")
    dc_parser.add_argument("--reference", required=True, help="folder of the sign-off dc run folders")
    dc_parser.add_argument("--setting", required=True, help="name from settings/candidates.toml")
    dc_parser.add_argument("--out", required=True)
    dc_parser.add_argument("--jobs", type=int, default=4)
    verdict_parser = commands.add_parser("verdict", help="tables of the judgements under a folder")
    verdict_parser.add_argument("folder")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "replay":
            names = [name for name in arguments.settings.replace(" ", ",").split(",") if name]
            document = replay(arguments.out, names, arguments.jobs)
            print("\n".join(replay_lines(document)))
            return 0
        if arguments.command == "verdict":
            lines, passed = verdict(arguments.folder)
            print("\n".join(lines))
            print(f"settings passing the replay at every corner judged: {', '.join(passed) or 'none'}")
            return 0
        fixed, candidates = read_candidates()
        setting = choose(fixed, candidates, [arguments.setting])
        if len(setting) != 1:
            raise SettingsError("the reference is not a candidate of the dc runs")
        document = dc_candidate(arguments.reference, arguments.out, setting[0], arguments.jobs)
        Path(arguments.out, "dc.json").write_text(json.dumps(document, indent=2) + "\n")
        for name, value in document["summary"].items():
            print(f"{name} = {float(value):.6g}")
        return 0
    except (SettingsError, ngspice.SpiceError, tracking.TrackingError, OSError) as error:
        print(f"settings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
