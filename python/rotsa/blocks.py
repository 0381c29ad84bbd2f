# ============================================================================
# blocks.py  Block figures at one corner for the loop model
# ============================================================================

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cputime, summer_step
from .ngspice import SpiceError, cpu_seconds, defined_cells, parse_figures, read_wrdata, run

ROOT    = Path(__file__).resolve().parents[2]
DECKS   = ROOT / "benches" / "blocks"
COEFFS  = ROOT / "netlist" / "coeffs.spice"

CLOCK_S = 7.8125e-9


class BlocksError(SpiceError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    temp: float


def corner_from_environment(name=None, environ=None):
    """The corner that signoff describes in a command bench's environment."""
    environ = os.environ if environ is None else environ
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environ.get(key)]
    if missing:
        raise BlocksError(f"not in a signoff command bench: {', '.join(missing)} not set")
    corner = environ["SIGNOFF_CORNER"]
    if name is not None and name != corner:
        raise BlocksError(f"corner {name} asked for, but signoff runs {corner}")
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BlocksError(f"{path}: no such file")
    try:
        vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BlocksError(f"corner supply or temperature unreadable: {error}")
    return Corner(corner, header, netlist, vdd, temp)


# ----------------------------------------------------------------------------
# Nominal passives
# ----------------------------------------------------------------------------


def nominal_parts(text):
    """Realized value of each part in the table of netlist/coeffs.spice."""
    parts = {}
    for line in text.splitlines():
        fields = line.lstrip("*").split()
        if len(fields) >= 5 and fields[1].startswith("sky130_fd_pr__") and fields[4] in ("ohm", "F"):
            try:
                parts[fields[0]] = float(fields[3])
            except ValueError:
                raise BlocksError(f"coeffs table row unreadable: {line.strip()}")
    return parts


def rc_factor(rin, c1, nominal):
    """Rin C1 at the corner over Rin C1 of the realized sizes."""
    for key in ("rin", "c1"):
        if key not in nominal:
            raise BlocksError(f"no nominal {key} in the coeffs table")
    if rin <= 0 or c1 <= 0:
        raise BlocksError(f"Rin {rin:g} ohm and C1 {c1:g} F must be positive")
    return rin * c1 / (nominal["rin"] * nominal["c1"])


# ----------------------------------------------------------------------------
# Noise shares
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a real ngspice rawfile written in ascii."""
    path = Path(path)
    if not path.is_file():
        raise BlocksError(f"{path}: no such rawfile")
    text = path.read_text()
    head, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise BlocksError(f"{path}: no values")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", head, re.MULTILINE))
    if fields.get("Flags", "").strip() != "real":
        raise BlocksError(f"{path}: not a real rawfile")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BlocksError(f"{path}: no variable or point count")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.partition("\nVariables:\n")[2], re.MULTILINE)
    if len(names) != count:
        raise BlocksError(f"{path}: {len(names)} variables listed, {count} declared")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise BlocksError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise BlocksError(f"{path}: values unparsed")
    if np.any(values[:, 0] != np.arange(points)):
        raise BlocksError(f"{path}: points out of order")
    return {name: values[:, index + 1] for index, name in enumerate(names)}


def device_totals(names, prefix):
    """Names of whole devices among entries named prefix, a separator, the
    device and, for one of its generators, a separator and the generator.
    BSIM4 devices use '.' and the others '_'."""
    entries = {name[len(prefix) + 1:]: name for name in names
               if name.startswith(prefix) and name[len(prefix):len(prefix) + 1] in "._"
               and len(name) > len(prefix) + 1 and name != f"{prefix}_spectrum"}

    def generator(device):
        return any(separator in device and device.rsplit(separator, 1)[0] in entries for separator in "._")

    return {device: name for device, name in entries.items() if not generator(device)}


def band_power(frequency, density, low, high):
    """Integral of a noise density (V/rtHz) over low to high, each step a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BlocksError("noise frequencies must rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BlocksError(f"noise run covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                          f"not {low:.4g} Hz to {high:.4g} Hz")
    if not np.all(np.isfinite(power)):
        raise BlocksError("noise density is not finite")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        if p1 <= 0 or p2 <= 0:
            total += np.interp((start + stop) / 2, (f1, f2), (p1, p2)) * (stop - start)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(stop / start)
        else:
            total += p1 * f1 / (slope + 1) * ((stop / f1) ** (slope + 1) - (start / f1) ** (slope + 1))
    return total


def input_noise(raw, groups, low, high):
    """Input-referred noise over low to high, V rms, of each group of devices
    (a regular expression on the device name), and of every device together."""
    frequency = raw.get("frequency")
    if frequency is None or "onoise_spectrum" not in raw or "inoise_spectrum" not in raw:
        raise BlocksError("noise rawfile lacks frequency or the total spectra")
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    devices = device_totals(raw, "onoise")
    if not devices:
        raise BlocksError("noise rawfile lists no device")
    power = {device: band_power(frequency, raw[name] / gain, low, high) for device, name in devices.items()}
    shares = {}
    for group, pattern in groups.items():
        matched = [value for device, value in power.items() if re.search(pattern, device)]
        if not matched:
            raise BlocksError(f"no noise source matches {pattern}")
        shares[group] = math.sqrt(sum(matched))
    shares["all"] = math.sqrt(sum(power.values()))
    expected = math.sqrt(band_power(frequency, raw["inoise_spectrum"], low, high))
    if abs(shares["all"] - expected) > 0.01 * expected:
        raise BlocksError(f"device noise adds up to {shares['all']:.4g} V, the total spectrum to {expected:.4g} V")
    return shares


def split_noise(raw, whole, parts, low, high):
    """Input-referred noise over low to high, V rms, of each part of the
    devices that match whole. Every such device must match exactly one part,
    so that a renamed or added device cannot drop out of the split."""
    frequency = raw.get("frequency")
    if frequency is None or "onoise_spectrum" not in raw or "inoise_spectrum" not in raw:
        raise BlocksError("noise rawfile lacks frequency or the total spectra")
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    power = dict.fromkeys(parts, 0.0)
    matched = False
    for device, name in device_totals(raw, "onoise").items():
        if not re.search(whole, device):
            continue
        matched = True
        owners = [part for part, pattern in parts.items() if re.search(pattern, device)]
        if len(owners) != 1:
            raise BlocksError(f"{device} falls in {len(owners)} parts of the noise split, not one")
        power[owners[0]] += band_power(frequency, raw[name] / gain, low, high)
    if not matched:
        raise BlocksError(f"no noise source matches {whole}")
    return {part: math.sqrt(value) for part, value in power.items()}


def remainder(total, shares):
    """Root of what total's power leaves after disjoint shares. Rounding may
    leave a few parts in 1e9 below zero; more than that means the shares
    overlap."""
    power = total ** 2 - sum(share ** 2 for share in shares)
    if power < -1e-9 * total ** 2:
        raise BlocksError(f"shares of {math.sqrt(sum(share ** 2 for share in shares)):.4g} V exceed "
                          f"their total of {total:.4g} V")
    return math.sqrt(max(power, 0.0))


def generator_noise(raw, pattern, generator, low, high):
    """Input-referred noise of one generator type of the devices matching pattern."""
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]
    devices = device_totals(raw, "onoise")
    total = 0.0
    for device, name in devices.items():
        if not re.search(pattern, device):
            continue
        for separator in "._":
            part = f"{name}{separator}{generator}"
            if part in raw:
                total += band_power(raw["frequency"], raw[part] / gain, low, high)
    return math.sqrt(total)


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------


def crossings(time, value, level, rising=None):
    """Times at which value passes level, interpolated; rising True, False or None for both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, value, level, start):
    found = crossings(time, value, level)
    found = found[found >= start]
    if found.size == 0:
        raise BlocksError(f"no crossing of {level:.4g} after {start:.4g} s")
    return float(found[0])


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear waveform over start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise BlocksError(f"window {start:.4g} s to {stop:.4g} s outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


# ----------------------------------------------------------------------------
# Fast-loop arithmetic
# ----------------------------------------------------------------------------


def comparator_offset(levels, decisions):
    """Offset and resolution from decisions (+-1) on a rising staircase of levels."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size < 2 or levels.size != decisions.size:
        raise BlocksError("comparator staircase needs two or more levels, one decision each")
    if np.any(np.diff(levels) <= 0):
        raise BlocksError("comparator staircase is not rising")
    if not np.all(np.isin(decisions, (-1, 1))):
        raise BlocksError("comparator decisions must be +1 or -1")
    flips = np.nonzero(np.diff(decisions) != 0)[0]
    if flips.size == 0:
        side = "below" if decisions[0] > 0 else "above"
        raise BlocksError(f"comparator offset lies {side} the staircase, {levels[0]:.3g} V to {levels[-1]:.3g} V")
    if flips.size > 1 or decisions[0] != -1:
        raise BlocksError(f"comparator decisions are not one flip from -1 to +1: {decisions.tolist()}")
    low, high = levels[flips[0]], levels[flips[0] + 1]
    return (low + high) / 2, (high - low) / 2


def hold_memory(before, first, second):
    """Memory m of a hold h[k] = (1 - m) v[k] + m h[k-1], from the held values
    before a step and on the first and second clocks after it."""
    step = second - before
    if step == 0:
        raise BlocksError("hold step has no size")
    ratio = (second - first) / step
    if not -0.5 < ratio < 0.5:
        raise BlocksError(f"held value moves by {ratio:.3g} of the step a clock after it")
    return ratio / (1 - ratio)


def hold_feedthrough(before, during, after):
    """Fraction of a step that reaches the held value before the edge that samples it."""
    step = after - before
    if step == 0:
        raise BlocksError("hold step has no size")
    return (during - before) / step


def last_crossing(time, value, level, start, stop):
    """Time after which value stays on one side of level, within start to stop."""
    found = crossings(time, value, level)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise BlocksError(f"no crossing of {level:.4g} between {start:.4g} s and {stop:.4g} s")
    return float(found[-1])


def clock_edges(time, clock, vdd, count):
    """Rising clock edges at vdd/2; count edges spaced one clock apart are expected."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size < count:
        raise BlocksError(f"{edges.size} clock edges, {count} expected")
    spacing = np.diff(edges[:count])
    if np.any(np.abs(spacing - CLOCK_S) > 0.02 * CLOCK_S):
        raise BlocksError("clock edges are not one clock apart")
    return edges[:count]


# Edge numbers of benches/blocks/fastloop.sp. Each level is applied during
# the low phase before its edge, so the low phase of a clock that precedes a
# new level is where its feedthrough shows.
DELAY_EDGES   = range(1, 6)        # +-1 mV, alternating decisions
STEP_CLEAN    = 6                  # -0.4 V held, next level the same
STEP_FED      = 7                  # -0.4 V held, +0.4 V applied in its low phase
STEP_FIRST    = 8                  # first clock of +0.4 V
STEP_SECOND   = 9
SIGN_LOW      = 7
SIGN_HIGH     = 9
STAIR_FIRST   = 12
STAIR_LEVELS  = 43
FINE_FIRST    = 28                 # -1 mV to +1 mV in 0.2 mV steps
FINE_LEVELS   = 11
ZERO_EDGE     = 33
EDGE_COUNT    = 56
WINDOW        = 1.0e-9             # v before its edge, held values before the next edge
GUARD         = 0.05e-9


def fastloop_figures(wave, vdd):
    """Fast-loop, comparator and DAC figures from the fastloop deck's waveforms."""
    time = wave["time"]
    edges = clock_edges(time, wave["v(clk)"], vdd, EDGE_COUNT)
    half = vdd / 2

    def level(k):
        return window_mean(time, wave["vin"], edges[k] - WINDOW, edges[k] - GUARD)

    def late(name, k):
        return window_mean(time, wave[name], edges[k + 1] - WINDOW, edges[k + 1] - GUARD)

    def decision(k):
        # the decision on edge k is retimed on edge k + 1 and read mid-clock
        return 1 if np.interp(edges[k + 1] + CLOCK_S / 2, time, wave["v(d)"]) > half else -1

    if decision(SIGN_LOW) != -1 or decision(SIGN_HIGH) != 1:
        raise BlocksError("d is not high for positive v and low for negative v")

    # loop delay: clock edge to d or db crossing vdd/2 after the next edge, as
    # the core bench takes it; DAC delay: d crossing to the last crossing of
    # the midpoint of the DAC current step
    loop_delays, dac_delays = [], []
    for k in DELAY_EDGES:
        if decision(k) == decision(k - 1):
            raise BlocksError(f"the decision at edge {k} did not change at 1 mV")
        following = edges[k + 1]
        t_d = first_crossing(time, wave["v(d)"], half, following)
        t_db = first_crossing(time, wave["v(db)"], half, following)
        if max(t_d, t_db) > following + CLOCK_S / 2:
            raise BlocksError(f"d or db did not switch within half a clock of edge {k + 1}")
        loop_delays.append(max(t_d, t_db) - edges[k])

        before = float(np.interp(following - 0.5e-9, time, wave["idac"]))
        after = late("idac", k + 1)
        t_half = last_crossing(time, wave["idac"], (before + after) / 2, following, following + CLOCK_S / 2)
        dac_delays.append(t_half - t_d)

    # track-and-hold step from -0.4 V to +0.4 V, on its output and on the current
    held = {k: late("vth", k) for k in (STEP_CLEAN, STEP_FED, STEP_FIRST, STEP_SECOND)}
    memory = hold_memory(held[STEP_CLEAN], held[STEP_FIRST], held[STEP_SECOND])
    feedthrough = hold_feedthrough(held[STEP_CLEAN], held[STEP_FED], held[STEP_SECOND])
    current_mid = (late("igm", STEP_CLEAN) + late("igm", STEP_SECOND)) / 2
    step_edge = edges[STEP_FIRST]
    t_hold = last_crossing(time, wave["igm"], current_mid, step_edge - CLOCK_S / 2, step_edge + CLOCK_S / 2)

    # staircase
    stair = range(STAIR_FIRST, STAIR_FIRST + STAIR_LEVELS)
    curve_v = [level(k) for k in stair]
    curve_a = [window_mean(time, wave["igm"], edges[k], edges[k + 1]) for k in stair]
    if np.any(np.diff(curve_v) <= 0):
        raise BlocksError("staircase levels are not rising")
    fine = range(FINE_FIRST, FINE_FIRST + FINE_LEVELS)
    offset, resolution = comparator_offset([level(k) for k in fine], [decision(k) for k in fine])

    return {
        "gm_curve_v":          curve_v,
        "gm_curve_a":          curve_a,
        "gm_offset_a":         curve_a[ZERO_EDGE - STAIR_FIRST],
        "gm_cm_a":             window_mean(time, wave["igm_cm"], edges[ZERO_EDGE], edges[ZERO_EDGE + 1]),
        "hold_memory":         memory,
        "hold_feedthrough":    feedthrough,
        "hold_delay_s":        t_hold - step_edge,
        "comp_offset_v":       offset,
        "comp_offset_res_v":   resolution,
        "core_delay_s":        max(loop_delays),
        "dac_delay_s":         float(np.mean(dac_delays)),
    }


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

NOISE_BAND_HZ = (1e3, 2e6)

# device names of benches/blocks/loop.sp
NOISE_GROUPS = {
    "first": r"^\w+\.(xamp1\.|xloop\.(xint1|xdac|xref|xrref\d|xbias)\.)",
    "rin":   r"^\w+\.xloop\.xint1\.xrin[pn]\d\.",
    "rg1":   r"^\w+\.xloop\.xint1\.xrg1[pn]\d\.",
    "ota1":  r"^\w+\.xamp1\.",
    "dac":   r"^\w+\.xloop\.(xdac|xref|xrref\d)\.",
}

# the dac group by part: reference amplifier, its filter, the masters with
# their power-down switches and Rref, the reference's bias, controls,
# power-down keepers and filter precharge, and the DAC's own sources
DAC_PARTS = {
    "ref_amp":     r"^\w+\.xloop\.xref\.(xma[12]|xmd[12]|xmo[12]|xmp[do]|xmt)\.",
    "ref_filter":  r"^\w+\.xloop\.xref\.(xr[pn]|xms[pn][12])\.",
    "ref_master":  r"^\w+\.xloop\.(xref\.(xm[01]|xmc[01]|xms[01]|xmn0|xmnc0)|xrref\d)\.",
    "ref_bias":    r"^\w+\.xloop\.xref\.(xmb\d|xmb[du]|xmd[pn]|xmpc|xmncd|xmi\d|xmr\d|xmk[a-z]\d*|xm[qr][a-z]\d*|xrq\d)\.",
    "dac_sources": r"^\w+\.xloop\.xdac\.",
}

WAVES = ["v(clk)", "v(d)", "v(db)", "vin", "vth", "igm", "igm_cm", "idac"]


def run_deck(name, run_dir, corner, cells, params=None):
    """Runs benches/blocks/NAME.sp at the corner; returns its log."""
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise BlocksError(f"{deck}: no such deck")
    lines = [f"* blocks_{name}.sp  {name} deck at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {deck}"]
    # a later .param wins, so these override the deck's own values
    for key, value in (params or {}).items():
        lines.append(f".param {key} = {value:.9g}")
    lines.append(".end")
    wrapper = Path(run_dir) / f"blocks_{name}.sp"
    wrapper.write_text("\n".join(lines) + "\n")
    return run(wrapper, cells, "blocks")


def characterize(run_dir, corner):
    """Block figures at one corner; corner is a Corner or the name of the
    corner that the signoff environment describes."""
    if not isinstance(corner, Corner):
        corner = corner_from_environment(corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = defined_cells(corner.netlist.read_text())
    figures = {}

    # passives
    text = run_deck("passives", run_dir, corner, cells)
    figures.update(parse_figures(text, ["rin_ohm", "c1_f", "rg1_ohm", "r2_ohm", "c2_f"]))
    figures["rc_factor"] = rc_factor(figures["rin_ohm"], figures["c1_f"], nominal_parts(COEFFS.read_text()))

    # amplifiers in the loop, and input noise
    text = run_deck("loop", run_dir, corner, cells)
    figures.update(parse_figures(text, ["int1_gain_db", "int1_gbw_hz", "int2_gain_db", "int2_gbw_hz",
                                        "sum_gain_db", "sum_gbw_hz"]))
    low, high = NOISE_BAND_HZ
    raw = read_raw(run_dir / "loop_noise.raw")
    shares = input_noise(raw, NOISE_GROUPS, low, high)
    if shares["rin"] <= 0:
        raise BlocksError("the input resistors make no noise")
    parts = split_noise(raw, NOISE_GROUPS["dac"], DAC_PARTS, low, high)
    named = ("rin", "rg1", "ota1", "dac")
    figures.update({
        "noise_in_vrms":          shares["first"],
        "noise_rin_vrms":         shares["rin"],
        "noise_rg1_vrms":         shares["rg1"],
        "noise_ota1_vrms":        shares["ota1"],
        "noise_dac_vrms":         shares["dac"],
        "noise_dac_flicker_vrms": generator_noise(raw, NOISE_GROUPS["dac"], "1overf", low, high),
        **{f"noise_{part}_vrms": value for part, value in parts.items()},
        "noise_in_other_vrms":    remainder(shares["first"], [shares[group] for group in named]),
        "noise_rest_vrms":        math.sqrt(max(shares["all"] ** 2 - shares["first"] ** 2, 0.0)),
        "noise_low_hz":           low,
        "noise_high_hz":          high,
    })

    # summer
    text = run_deck("summer", run_dir, corner, cells)
    figures.update(parse_figures(text, ["sum_a0", "sum_a1", "sum_a2", "sum_rf_ohm", "sum_rfck0_s", "sum_tau_s",
                                        "sum_g3_cm_v"]))
    for key in ("sum_a0", "sum_a1", "sum_a2", "sum_rf_ohm", "sum_rfck0_s", "sum_tau_s"):
        if figures[key] <= 0:
            raise BlocksError(f"{key} = {figures[key]:.4g}, positive as designed")
    try:
        time, (value,) = read_wrdata(run_dir / "sumstep.txt", count=1)
        step = summer_step.step_figures(time, value, parse_figures(text, list(summer_step.STEP_NAMES)))
    except summer_step.StepError as error:
        raise BlocksError(f"summer step: {error}") from None
    figures["sum_fn_hz"] = 1e6 * step["fn_sum_mhz"]
    figures["sum_zeta"] = step["zeta_sum"]
    figures["sum_overshoot_pct"] = step["overshoot_sum_pct"]

    # DAC at both codes
    text = run_deck("dac", run_dir, corner, cells)
    codes = parse_figures(text, ["dac_high_a", "dac_low_a"])
    figures["dac_current_a"] = dac_current(codes["dac_high_a"], codes["dac_low_a"])

    # fast loop, comparator and DAC timing through the core
    run_deck("fastloop", run_dir, corner, cells, {"vg3cm": figures["sum_g3_cm_v"]})
    figures.update(fastloop_figures(read_wrdata(run_dir / "fastloop.wrdata", names=WAVES),
                                    corner.vdd))

    # linear swing
    text = run_deck("swing", run_dir, corner, cells)
    figures.update(parse_figures(text, ["int1_swing_v", "int2_swing_v", "sum_swing_v"]))
    return figures


def dac_current(high, low):
    """Differential DAC current, into g1n less into g1p, while d is high.

    high and low are i(g1p) - i(g1n) with d high and with d low. As designed
    d high drives current into g1n and out of g1p, which pulls x1 = x1p - x1n
    negative, and the figure is then positive."""
    current = (low - high) / 2
    if high >= 0 or low <= 0:
        raise BlocksError(f"DAC current {high:.4g} A with d high and {low:.4g} A with d low: "
                          "d high must pull current out of g1p")
    return current


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def printed(figures):
    """'name = value' lines; a list is printed item by item as name_NN."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, list):
            lines += [f"{name}_{index:02d} = {item:.6g}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.blocks",
                                     description="Block figures at the corner of a signoff command bench")
    parser.add_argument("--out", required=True, help="folder for the decks, their logs and blocks.json")
    arguments = parser.parse_args(argv)

    try:
        corner = corner_from_environment()
        start = cpu_seconds()
        figures = characterize(arguments.out, corner)
        print(f"blocks: {cpu_seconds() - start:.1f} s of CPU in ngspice at {corner.name}", file=sys.stderr)
    except (SpiceError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    document = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "figures": figures}
    (Path(arguments.out) / "blocks.json").write_text(json.dumps(document, indent=2) + "\n")
    print("\n".join(printed(figures)))
    cputime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
